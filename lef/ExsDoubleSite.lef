# ----------------------------------------------------------------------------
# ExsDoubleSite.lef  double-height site of the Exsumma cells
# ----------------------------------------------------------------------------

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ExsDoubleSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END ExsDoubleSite

END LIBRARY
