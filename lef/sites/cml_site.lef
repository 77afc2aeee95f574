VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CmlSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 10.08 ;
END CmlSite

END LIBRARY
