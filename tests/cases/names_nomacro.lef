# ----------------------------------------------------------------------
# names_nomacro.lef  A LEF header without any cell
# ----------------------------------------------------------------------
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

END LIBRARY
