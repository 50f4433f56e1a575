# ----------------------------------------------------------------------
# names_latin1.lef  A kit LEF saved as Latin-1 (café)
# ----------------------------------------------------------------------
VERSION 5.8 ;

MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
END sg13g2_inv_1

END LIBRARY
