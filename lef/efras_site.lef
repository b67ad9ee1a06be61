# Efras double-height site: two CoreSite rows of sg13g2_stdcell, VSS outermost
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE DoubleHeightSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END DoubleHeightSite

END LIBRARY
