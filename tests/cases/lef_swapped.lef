VERSION 5.7 ;
MACRO other
  SIZE 5.000 BY 5.000 ;
END other
MACRO col_disc
  CLASS BLOCK ;
  SIZE 25.000 BY 100.000 ;
  PIN vin
    PORT
      LAYER met4 ;
        RECT 19.000 0.000 19.340 10.000 ;
    END
  END vin
  PIN out
    PORT
      LAYER met4 ;
        RECT 12.330 92.000 12.670 100.000 ;
    END
  END out
  PIN vdd
    PORT
      LAYER nwell ;
        RECT 1.000 0.000 24.000 100.000 ;
      LAYER met4 ;
        RECT 0.230 0.500 0.570 99.500 ;
    END
  END vdd
END col_disc
END LIBRARY
