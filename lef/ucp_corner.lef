# ucp_corner: written by ucp/draw/lef.py; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ucp_corner
  CLASS PAD SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ucp_corner 0.000 0.000 ;
  SIZE 180.000 BY 180.000 ;
  SYMMETRY X Y R90 ;
  SITE sg13g2_cornerSite ;
  PIN iovdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 178.000 66.000 180.000 91.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 178.000 93.500 180.000 119.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 66.000 178.000 91.500 180.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 93.500 178.000 119.000 180.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 178.000 66.000 180.000 91.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 178.000 93.500 180.000 119.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 66.000 178.000 91.500 180.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 93.500 178.000 119.000 180.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 178.000 66.000 180.000 91.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 178.000 93.500 180.000 119.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 66.000 178.000 91.500 180.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 93.500 178.000 119.000 180.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 178.000 66.000 180.000 91.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 178.000 93.500 180.000 119.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 66.000 178.000 91.500 180.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 93.500 178.000 119.000 180.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 178.000 67.500 180.000 90.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 178.000 95.000 180.000 117.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 67.500 178.000 90.000 180.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 95.000 178.000 117.500 180.000 ;
    END
  END iovdd
  PIN iovss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 178.000 7.000 180.000 32.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 178.000 34.500 180.000 60.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 178.000 126.000 180.000 134.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 7.000 178.000 32.500 180.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 34.500 178.000 60.000 180.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 126.000 178.000 134.000 180.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 178.000 7.000 180.000 32.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 178.000 34.500 180.000 60.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 178.000 126.000 180.000 134.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 7.000 178.000 32.500 180.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 34.500 178.000 60.000 180.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 126.000 178.000 134.000 180.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 178.000 7.000 180.000 32.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 178.000 34.500 180.000 60.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 178.000 126.000 180.000 134.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 7.000 178.000 32.500 180.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 34.500 178.000 60.000 180.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 126.000 178.000 134.000 180.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 178.000 7.000 180.000 32.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 178.000 34.500 180.000 60.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 178.000 126.000 180.000 134.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 7.000 178.000 32.500 180.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 34.500 178.000 60.000 180.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 126.000 178.000 134.000 180.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 178.000 8.500 180.000 31.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 178.000 36.000 180.000 58.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 178.000 127.500 180.000 132.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 8.500 178.000 31.000 180.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 36.000 178.000 58.500 180.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 127.500 178.000 132.500 180.000 ;
    END
  END iovss
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 178.000 160.000 180.000 178.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 160.000 178.000 178.000 180.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 178.000 140.000 180.000 155.800 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 140.000 178.000 155.800 180.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 178.000 140.000 180.000 158.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 140.000 178.000 158.000 180.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 178.000 140.000 180.000 158.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 140.000 178.000 158.000 180.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 178.000 140.000 180.000 158.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 140.000 178.000 158.000 180.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 178.000 162.200 180.000 178.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 162.200 178.000 178.000 180.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 178.000 160.000 180.000 178.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 160.000 178.000 178.000 180.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 178.000 160.000 180.000 178.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 160.000 178.000 178.000 180.000 ;
    END
  END vss
  OBS
    LAYER Metal2 ;
      RECT 0.000 0.000 180.000 180.000 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 180.000 180.000 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 180.000 180.000 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 180.000 180.000 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 180.000 180.000 ;
    LAYER TopMetal2 ;
      RECT 0.000 0.000 180.000 180.000 ;
  END
END ucp_corner

END LIBRARY
