# a cell LEF whose MACRO has no SIZE, for liberty.lef_area
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO lo_case_no_size
  CLASS CORE ;
  FOREIGN lo_case_no_size ;
  ORIGIN 0.000 0.000 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.780 1.480 2.010 2.385 ;
    END
  END CLK
END lo_case_no_size

END LIBRARY
