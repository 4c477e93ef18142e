# ucp_fill1: written by ucp/draw/lef.py; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ucp_fill1
  CLASS PAD SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ucp_fill1 0.000 0.000 ;
  SIZE 1.000 BY 180.000 ;
  SYMMETRY X Y R90 ;
  SITE sg13g2_ioSite ;
  PIN iovdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 66.000 1.000 91.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 93.500 1.000 119.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 66.000 1.000 91.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 93.500 1.000 119.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 66.000 1.000 91.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 93.500 1.000 119.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 66.000 1.000 91.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 93.500 1.000 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 67.500 1.000 90.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 95.000 1.000 117.500 ;
    END
  END iovdd
  PIN iovss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.000 1.000 32.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.500 1.000 60.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 126.000 1.000 134.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 7.000 1.000 32.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 34.500 1.000 60.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 126.000 1.000 134.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 7.000 1.000 32.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 34.500 1.000 60.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 126.000 1.000 134.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 7.000 1.000 32.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 34.500 1.000 60.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 126.000 1.000 134.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 8.500 1.000 31.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 36.000 1.000 58.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 127.500 1.000 132.500 ;
    END
  END iovss
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 160.000 1.000 178.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 140.000 1.000 155.800 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 140.000 1.000 158.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 140.000 1.000 158.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 140.000 1.000 158.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 162.200 1.000 178.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 160.000 1.000 178.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 160.000 1.000 178.000 ;
    END
  END vss
  OBS
    LAYER TopMetal1 ;
      RECT 0.000 0.000 1.000 180.000 ;
    LAYER TopMetal2 ;
      RECT 0.000 0.000 1.000 180.000 ;
  END
END ucp_fill1

END LIBRARY
