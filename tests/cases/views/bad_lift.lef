# planted: vout DIRECTION INPUT (table: output), vin USE SIGNAL (table: power), vss missing
VERSION 5.7 ;
MACRO lift
  CLASS BLOCK ;
  SIZE 300.000 BY 300.000 ;
  PIN vin
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END vin
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 10.000 1.000 11.000 ;
    END
  END clk
  PIN vout
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 299.000 0.000 300.000 1.000 ;
    END
  END vout
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 300.000 300.000 ;
  END
END lift
END LIBRARY
