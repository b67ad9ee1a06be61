VERSION 5.7 ;

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.5 BY 4 ;
END CoreSite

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

MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 1.5 BY 4 ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.85 1.5 4.15 ;
        RECT 0.3 2.2 0.6 4.15 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 1.5 0.15 ;
        RECT 0.3 -0.15 0.6 1.2 ;
    END
  END VSS
END sg13g2_inv_1

END LIBRARY
