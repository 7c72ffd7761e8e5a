# ============================================================================
# plafa_cells.lef  --  test input: project masters with sizes only
# ============================================================================
VERSION 5.8 ;

MACRO CGEN_X1
  CLASS CORE ;
  SIZE 3.36 BY 3.78 ;
END CGEN_X1

MACRO MUX2_TG_X1
  CLASS CORE ;
  SIZE 5.28 BY 3.78 ;
END MUX2_TG_X1

MACRO XOR2_TG_X1
  CLASS CORE ;
  SIZE 5.28 BY 3.78 ;
END XOR2_TG_X1

END LIBRARY
