VERSION 5.7 ;

MACRO sg13g2_inv_16
  CLASS CORE ;
  SIZE 9.12 BY 3.78 ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.12 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.12 0.22 ;
    END
  END VSS
END sg13g2_inv_16

END LIBRARY
