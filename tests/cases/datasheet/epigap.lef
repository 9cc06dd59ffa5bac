VERSION 5.8 ;
MACRO epigap
  CLASS BLOCK ;
  SIZE 200.000 BY 150.000 ;
  PIN VDD
    DIRECTION INOUT ;
    PORT
      LAYER Metal3 ;
        RECT 99.750 148.000 100.250 150.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 74.750 2.000 75.250 ;
    END
  END VSS
  PIN TRIM0
    DIRECTION INPUT ;
    PORT
      LAYER Metal3 ;
        RECT 149.850 0.000 150.150 2.000 ;
    END
  END TRIM0
  OBS
    LAYER Metal1 ;
      RECT 0.500 0.500 199.500 149.500 ;
  END
END epigap
END LIBRARY
