# ============================================================================
# kit_cells.lef  --  test input: kit masters with sizes only
# ============================================================================
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  MACRO CatenaDesignType STRING ;
END PROPERTYDEFINITIONS

SITE  CoreSite
    CLASS       CORE ;
    SYMMETRY    Y ;
    SIZE        0.48 BY 3.78 ;
END  CoreSite

MACRO sg13g2_a21o_1
  CLASS CORE ;
  SIZE 3.36 BY 3.78 ;
END sg13g2_a21o_1

MACRO sg13g2_and2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sg13g2_and2_1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.15 1.5 0.45 1.9 ;
    END
  END A
  OBS
    LAYER Metal1 ;
      RECT 0.6 0.4 0.9 3.2 ;
  END
END sg13g2_and2_1

MACRO sg13g2_fill_1
  CLASS CORE SPACER ;
  SIZE 0.48 BY 3.78 ;
END sg13g2_fill_1

MACRO sg13g2_mux2_1
  CLASS CORE ;
  SIZE 4.8 BY 3.78 ;
END sg13g2_mux2_1

MACRO sg13g2_tiehi
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END sg13g2_tiehi

MACRO sg13g2_tielo
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END sg13g2_tielo

MACRO sg13g2_xor2_1
  CLASS CORE ;
  SIZE 3.84 BY 3.78 ;
END sg13g2_xor2_1

END LIBRARY
