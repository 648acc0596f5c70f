// Rows for the behavioural model of col_disc, timed as the ngspice rows deck

`timescale 1ns / 1ps

module col_disc_rows;

    localparam real ROW_NS = 160.0;
    // phase edges at half swing, as the 0.5 ns ramps of the ngspice deck cross it
    localparam real EDGE_NS = 0.25;

    real first_rd, powered, edge_on, edge_off;
    real signal_level[0:63];
    real reset_level[0:63];
    real pd_on[0:7];
    real pd_off[0:7];
    integer rows, windows, file, status;
    reg [8*256-1:0] path;

    real vin = 0.0;
    real vref1 = 0.3;
    real vref2 = 0.3;
    real ibias = 1.0e-6;
    reg rd = 1'b0, calib = 1'b0, latch = 1'b0, pd = 1'b1;
    wire out;

`ifdef USE_POWER_PINS
    reg supply = 1'b0;
    wire vdd = supply;
    wire vss = 1'b0;
`endif

    col_disc dut (
`ifdef USE_POWER_PINS
        .vdd(vdd), .vss(vss),
`endif
        .vin(vin), .vref1(vref1), .vref2(vref2), .ibias(ibias),
        .rd(rd), .calib(calib), .latch(latch), .pd(pd), .out(out)
    );

    // run settings
    initial begin
        if (!$value$plusargs("rows=%s", path) || !$value$plusargs("first_rd=%f", first_rd)
                || !$value$plusargs("vref1=%f", vref1) || !$value$plusargs("vref2=%f", vref2)
                || !$value$plusargs("powered=%f", powered))
            $fatal(1, "missing plusarg: rows, first_rd, vref1, vref2 and powered are needed");
`ifdef USE_POWER_PINS
        supply = powered > 0.5;
`endif
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %0s", path);
        rows = 0;
        status = $fscanf(file, "%f %f\n", signal_level[rows], reset_level[rows]);
        while (status == 2 && rows < 63) begin
            rows = rows + 1;
            status = $fscanf(file, "%f %f\n", signal_level[rows], reset_level[rows]);
        end
        if (rows == 0 || !$feof(file))
            $fatal(1, "garbled rows file %0s", path);
        $fclose(file);
        // power-down windows, the rise and the fall of pd in ns, in order
        if (!$value$plusargs("windows=%d", windows) || windows < 0 || windows > 8)
            $fatal(1, "missing plusarg windows, or more than 8 windows");
        for (integer k = 0; k < windows; k = k + 1) begin
            if (!$value$plusargs($sformatf("pd_on%0d=%%f", k), edge_on)
                    || !$value$plusargs($sformatf("pd_off%0d=%%f", k), edge_off))
                $fatal(1, "missing plusarg pd_on%0d or pd_off%0d", k, k);
            pd_on[k] = edge_on;
            pd_off[k] = edge_off;
        end
    end

    // power-down, released at 20 ns and then high in each window
    initial begin
        #(20.0 + EDGE_NS) pd = 1'b0;
        for (integer k = 0; k < windows; k = k + 1) begin
            #(pd_on[k] - $realtime + EDGE_NS) pd = 1'b1;
            #(pd_off[k] - $realtime + EDGE_NS) pd = 1'b0;
        end
    end

    // phases
    initial begin
        #(first_rd + EDGE_NS);
        forever begin
            rd = 1'b1;
            #60 rd = 1'b0;
            #5 calib = 1'b1;
            #75 latch = 1'b1;
            #15 latch = 1'b0;
            calib = 1'b0;
            #5;
        end
    end

    // column line, the signal level from 2.5 ns before rd to 7.5 ns after it
    initial begin
        #1;
        vin = signal_level[0];
        for (integer k = 0; k < rows; k = k + 1) begin
            #(first_rd + ROW_NS * k - 2.0 - EDGE_NS - $realtime) vin = signal_level[k];
            #70 vin = reset_level[k];
        end
    end

    always @(out)
        $display("out %.3f %b", $realtime, out);

    // out 1 ns before the strobe of the next row
    initial begin
        #1;
        for (integer k = 0; k < rows; k = k + 1) begin
            #(first_rd + ROW_NS * k + 299.0 + EDGE_NS - $realtime);
            $display("row %0d %b", k, out);
        end
        $finish;
    end

endmodule
