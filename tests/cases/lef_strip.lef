# Written by the project as a test input of tests/test_lef.py: lef_closed.lef with met3 open in
# a 10 x 0.5 um strip along the top edge (its OBS stops at y 7.5).
VERSION 5.7 ;
MACRO small
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.000 BY 8.000 ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.000 0.000 2.500 0.500 ;
    END
  END a
  PIN y
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 9.000 4.000 10.000 5.000 ;
    END
  END y
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 10.000 8.000 ;
      LAYER met1 ;
        RECT 0.000 0.000 6.000 8.000 ;
        RECT 5.000 0.000 10.000 8.000 ;
      LAYER met2 ;
        RECT 0.000 0.500 10.000 8.000 ;
        RECT 0.000 0.000 2.000 0.500 ;
        RECT 2.500 0.000 10.000 0.500 ;
      LAYER met3 ;
        RECT 0.000 5.000 10.000 7.500 ;
        RECT 0.000 0.000 10.000 4.000 ;
        RECT 0.000 4.000 9.000 5.000 ;
      LAYER met4 ;
        RECT 0.000 0.000 10.000 8.000 ;
      LAYER met5 ;
        RECT 0.000 0.000 10.000 8.000 ;
  END
END small
END LIBRARY
