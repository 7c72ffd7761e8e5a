# ============================================================================
# lef_no_size.lef  --  test input: a macro without SIZE
# ============================================================================
VERSION 5.7 ;

MACRO sg13g2_xor2_1
  CLASS CORE ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END sg13g2_xor2_1

END LIBRARY
