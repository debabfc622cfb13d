# Sites of the ectype-ring library, read after the kit's tech LEF.
# ec_dbl: the double-height site of our large cells (mission, "Template"):
# two 2.72 um rows, VGND on both outer rails, VPWR in the middle.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ec_dbl
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.46 BY 5.44 ;
END ec_dbl

END LIBRARY
