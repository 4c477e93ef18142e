# ucp_bidir_cc: written by ucp/draw/lef.py; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ucp_bidir_cc
  CLASS PAD INOUT ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ucp_bidir_cc 0.000 0.000 ;
  SIZE 80.000 BY 180.000 ;
  SYMMETRY X Y R90 ;
  SITE sg13g2_ioSite ;
  PIN c2p
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.0000 LAYER Metal2 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.1700 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 26.850 179.400 27.150 180.000 ;
    END
  END c2p
  PIN c2p_en
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.0000 LAYER Metal2 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9100 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 9.550 179.400 9.850 180.000 ;
    END
  END c2p_en
  PIN iovdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 66.000 80.000 91.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 93.500 80.000 119.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 66.000 80.000 91.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 93.500 80.000 119.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 66.000 80.000 91.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 93.500 80.000 119.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 66.000 80.000 91.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 93.500 80.000 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 67.500 80.000 90.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 95.000 80.000 117.500 ;
    END
  END iovdd
  PIN iovss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.000 80.000 32.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.500 80.000 60.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 126.000 80.000 134.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 7.000 80.000 32.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 34.500 80.000 60.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 126.000 80.000 134.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 7.000 80.000 32.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 34.500 80.000 60.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 126.000 80.000 134.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 7.000 80.000 32.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 34.500 80.000 60.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 126.000 80.000 134.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 8.500 80.000 31.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 36.000 80.000 58.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 127.500 80.000 132.500 ;
    END
  END iovss
  PIN p2c
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 5.1200 LAYER Metal2 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1625 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 56.510 179.400 57.090 180.000 ;
    END
  END p2c
  PIN pad
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 243.2000 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 10.3200 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.000 -70.000 75.000 0.000 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 5.000 -70.000 75.000 0.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 5.000 -70.000 75.000 0.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 5.000 -70.000 75.000 0.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 5.000 -70.000 75.000 0.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 5.000 -70.000 75.000 0.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 5.000 -70.000 75.000 0.000 ;
    END
  END pad
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 160.000 80.000 178.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 140.000 80.000 155.800 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 140.000 80.000 158.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 140.000 80.000 158.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 140.000 80.000 158.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 162.200 80.000 178.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 160.000 80.000 178.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 160.000 80.000 178.000 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 80.000 180.000 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 80.000 180.000 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 80.000 180.000 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 80.000 180.000 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 80.000 180.000 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 80.000 180.000 ;
  END
END ucp_bidir_cc

END LIBRARY
