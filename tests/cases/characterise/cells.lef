VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO aglay_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SITE aglay_site ;
  PIN A
    DIRECTION INPUT ;
  END A
END aglay_inv_1

MACRO aglay_tap
  CLASS CORE WELLTAP ;
  SIZE 0.96 BY 3.36 ;
END aglay_tap

MACRO aglay_fill_1
  CLASS CORE SPACER ;
  SIZE 0.48 BY 3.36 ;
END aglay_fill_1

END LIBRARY
