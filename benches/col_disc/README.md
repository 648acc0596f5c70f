ngspice benches of col_disc, one deck per bench, each with a title line and a `.control` block that prints `name = value`. None is written yet.
