VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# power-clock straps (tech/template.txt strap_tracks): phase 1..6 on Metal3 at y = 1.470 1.890 2.310 2.730 3.150 3.570,
# 0.200 wide, a Via2 on every power-clock bar of the phase; no macro has Metal3 within
# 0.210 of them, and every power-clock pin's Metal2 covers each strap's Via2 landing
# SYMMETRY X Y: the cell's Activ off the tap strips keeps 0.105 (half of Act.b) from
# both sides, so it may stand flipped about the y axis (FN, S) beside an unflipped cell; SYMMETRY X:
# it does not, and is placed N or FS only

SITE senrec_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 5.040 ;
END senrec_site

MACRO inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv 0 0 ;
  SIZE 1.440 BY 5.040 ;
  SYMMETRY X ;
  SITE senrec_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.205 0.865 2.415 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.785 1.120 1.995 ;
        RECT 0.095 3.045 1.120 3.255 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 1.440 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.145 0.480 0.305 1.785 ;
      RECT 0.145 3.255 0.305 4.560 ;
      RECT 0.655 0.220 0.815 1.220 ;
      RECT 0.655 3.440 0.815 4.820 ;
  END
END inv

MACRO buf
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN buf 0 0 ;
  SIZE 2.400 BY 5.040 ;
  SYMMETRY X ;
  SITE senrec_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.625 0.865 2.835 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.860 2.205 1.885 2.415 ;
        RECT 1.625 1.785 1.885 1.995 ;
        RECT 1.625 2.625 1.885 2.835 ;
        RECT 1.625 3.045 1.885 3.255 ;
        RECT 1.675 1.995 1.835 2.205 ;
        RECT 1.675 2.415 1.835 2.625 ;
        RECT 1.675 2.835 1.835 3.045 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 2.400 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.145 0.220 0.305 1.080 ;
      RECT 0.145 3.660 0.305 4.820 ;
      RECT 0.605 1.785 1.120 1.995 ;
      RECT 0.605 3.045 1.120 3.255 ;
      RECT 0.655 0.480 0.815 1.785 ;
      RECT 0.655 3.255 0.815 4.560 ;
      RECT 1.165 0.220 1.325 1.220 ;
      RECT 1.165 3.440 1.325 4.820 ;
      RECT 1.675 0.480 1.835 1.785 ;
      RECT 1.675 3.255 1.835 4.560 ;
  END
END buf

MACRO tiehi
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tiehi 0 0 ;
  SIZE 1.440 BY 5.040 ;
  SYMMETRY X ;
  SITE senrec_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 3.465 0.865 3.675 ;
        RECT 0.350 3.045 0.610 3.255 ;
        RECT 0.400 3.255 0.560 3.465 ;
    END
  END HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 1.440 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.145 0.220 0.305 1.080 ;
      RECT 0.145 3.960 0.305 4.820 ;
      RECT 0.605 1.365 1.120 1.575 ;
      RECT 0.655 0.480 0.815 1.365 ;
      RECT 0.655 3.675 0.815 4.560 ;
  END
END tiehi

MACRO tielo
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tielo 0 0 ;
  SIZE 1.440 BY 5.040 ;
  SYMMETRY X ;
  SITE senrec_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.785 0.610 1.995 ;
        RECT 0.350 1.365 0.865 1.575 ;
        RECT 0.400 1.575 0.560 1.785 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 1.440 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.145 0.220 0.305 1.080 ;
      RECT 0.145 3.960 0.305 4.820 ;
      RECT 0.605 3.465 1.120 3.675 ;
      RECT 0.655 0.480 0.815 1.365 ;
      RECT 0.655 3.675 0.815 4.560 ;
  END
END tielo

MACRO decap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN decap 0 0 ;
  SIZE 2.400 BY 5.040 ;
  SYMMETRY X ;
  SITE senrec_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 2.400 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.145 0.220 0.305 1.380 ;
      RECT 0.145 3.560 0.305 4.820 ;
      RECT 0.350 1.785 1.120 1.995 ;
      RECT 0.655 0.220 0.815 1.380 ;
      RECT 0.655 3.560 0.815 4.820 ;
      RECT 1.165 0.220 1.325 1.380 ;
      RECT 1.165 3.560 1.325 4.820 ;
      RECT 1.370 1.785 1.885 1.995 ;
      RECT 1.370 2.205 1.630 2.415 ;
      RECT 1.420 1.995 1.580 2.205 ;
      RECT 1.625 3.045 2.140 3.255 ;
      RECT 1.675 0.480 1.835 1.785 ;
      RECT 1.675 3.255 1.835 4.560 ;
  END
END decap

MACRO fill1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fill1 0 0 ;
  SIZE 0.480 BY 5.040 ;
  SYMMETRY X Y ;
  SITE senrec_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 0.480 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.480 0.220 ;
    END
  END VSS
  OBS
  END
END fill1

MACRO fill2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fill2 0 0 ;
  SIZE 0.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE senrec_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 0.960 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
    END
  END VSS
  OBS
  END
END fill2

MACRO fill4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fill4 0 0 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE senrec_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 1.920 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
  OBS
  END
END fill4

MACRO ecrl_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ecrl_inv 0 0 ;
  SIZE 2.880 BY 5.040 ;
  SYMMETRY X ;
  SITE senrec_site ;
  PIN in
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.860 2.205 2.395 2.415 ;
    END
  END in
  PIN inb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.860 2.625 2.395 2.835 ;
    END
  END inb
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.365 0.865 1.575 ;
        RECT 0.095 1.785 0.355 1.995 ;
        RECT 0.095 2.205 0.355 2.415 ;
        RECT 0.095 2.625 0.355 2.835 ;
        RECT 0.095 3.045 0.355 3.255 ;
        RECT 0.095 3.465 0.355 3.675 ;
        RECT 0.145 1.575 0.305 1.785 ;
        RECT 0.145 1.995 0.305 2.205 ;
        RECT 0.145 2.415 0.305 2.625 ;
        RECT 0.145 2.835 0.305 3.045 ;
        RECT 0.145 3.255 0.305 3.465 ;
        RECT 0.605 1.785 2.395 1.995 ;
        RECT 0.655 1.575 0.815 1.785 ;
        RECT 1.625 3.465 2.395 3.675 ;
        RECT 2.135 1.365 2.650 1.575 ;
        RECT 2.185 1.575 2.345 1.785 ;
    END
  END out
  PIN outb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.605 3.045 2.395 3.255 ;
        RECT 0.605 3.465 1.375 3.675 ;
        RECT 0.655 3.255 0.815 3.465 ;
        RECT 1.115 1.365 1.885 1.575 ;
        RECT 1.165 3.255 1.325 3.465 ;
    END
  END outb
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.620 0.820 4.420 ;
    END
  END PC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 2.880 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.880 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.145 0.480 0.305 1.365 ;
      RECT 0.145 3.675 0.305 4.560 ;
      RECT 0.615 0.635 0.825 0.925 ;
      RECT 0.615 4.115 0.825 4.405 ;
      RECT 0.655 0.480 0.815 0.635 ;
      RECT 0.655 0.925 0.815 1.080 ;
      RECT 0.655 3.960 0.815 4.115 ;
      RECT 0.655 4.405 0.815 4.560 ;
      RECT 1.165 0.480 1.325 1.365 ;
      RECT 1.165 3.675 1.325 4.560 ;
      RECT 1.675 0.220 1.835 1.080 ;
      RECT 2.185 0.480 2.345 1.365 ;
    LAYER Metal2 ;
      RECT 1.580 1.300 1.780 3.320 ;
  END
END ecrl_inv

MACRO puf_bit
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN puf_bit 0 0 ;
  SIZE 2.880 BY 5.040 ;
  SYMMETRY X ;
  SITE senrec_site ;
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.365 0.610 1.575 ;
        RECT 0.350 1.785 1.120 1.995 ;
        RECT 0.400 1.575 0.560 1.785 ;
        RECT 1.115 3.465 1.630 3.675 ;
        RECT 1.370 3.045 2.650 3.255 ;
        RECT 1.420 3.255 1.580 3.465 ;
        RECT 1.880 1.365 2.395 1.575 ;
        RECT 1.880 1.785 2.140 1.995 ;
        RECT 1.930 1.575 2.090 1.785 ;
    END
  END y
  PIN yb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.625 0.610 2.835 ;
        RECT 0.095 3.045 0.355 3.255 ;
        RECT 0.095 3.465 0.355 3.675 ;
        RECT 0.145 2.835 0.305 3.045 ;
        RECT 0.145 3.255 0.305 3.465 ;
        RECT 0.860 1.365 1.630 1.575 ;
        RECT 1.370 1.785 1.630 1.995 ;
        RECT 1.370 2.205 1.630 2.415 ;
        RECT 1.420 1.575 1.580 1.785 ;
        RECT 1.420 1.995 1.580 2.205 ;
    END
  END yb
  PIN PC1
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.620 0.820 4.420 ;
    END
  END PC1
  PIN PC3
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 0.620 1.780 4.420 ;
    END
  END PC3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 2.880 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.880 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.145 0.480 0.305 1.365 ;
      RECT 0.145 3.675 0.305 4.560 ;
      RECT 0.350 2.205 1.120 2.415 ;
      RECT 0.605 3.045 1.120 3.255 ;
      RECT 0.605 3.465 0.865 3.675 ;
      RECT 0.655 0.220 0.815 1.080 ;
      RECT 0.655 3.255 0.815 3.465 ;
      RECT 0.655 3.675 0.815 4.560 ;
      RECT 0.860 2.625 1.120 2.835 ;
      RECT 0.910 2.415 1.070 2.625 ;
      RECT 0.910 2.835 1.070 3.045 ;
      RECT 1.165 0.480 1.325 1.365 ;
      RECT 1.165 3.675 1.325 4.560 ;
      RECT 1.370 2.625 2.140 2.835 ;
      RECT 1.675 0.220 1.835 1.080 ;
      RECT 1.880 2.205 2.650 2.415 ;
      RECT 1.930 2.415 2.090 2.625 ;
      RECT 2.185 0.480 2.345 1.365 ;
      RECT 2.390 1.785 2.650 1.995 ;
      RECT 2.440 1.995 2.600 2.205 ;
  END
END puf_bit

MACRO trng_bit
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN trng_bit 0 0 ;
  SIZE 3.840 BY 5.040 ;
  SYMMETRY X ;
  SITE senrec_site ;
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.785 0.610 1.995 ;
        RECT 0.350 1.365 1.375 1.575 ;
        RECT 0.350 2.205 0.610 2.415 ;
        RECT 0.400 1.575 0.560 1.785 ;
        RECT 0.400 1.995 0.560 2.205 ;
        RECT 2.135 3.045 2.650 3.255 ;
        RECT 2.135 3.465 2.395 3.675 ;
        RECT 2.185 3.255 2.345 3.465 ;
        RECT 3.155 1.365 3.670 1.575 ;
    END
  END y
  PIN yb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.860 1.785 1.885 1.995 ;
        RECT 0.860 3.045 1.375 3.255 ;
        RECT 1.115 3.465 1.375 3.675 ;
        RECT 1.165 3.255 1.325 3.465 ;
        RECT 1.625 1.365 2.905 1.575 ;
        RECT 1.675 1.575 1.835 1.785 ;
        RECT 2.645 1.785 2.905 1.995 ;
        RECT 2.645 2.205 3.670 2.415 ;
        RECT 2.695 1.575 2.855 1.785 ;
        RECT 2.695 1.995 2.855 2.205 ;
        RECT 3.410 2.625 3.670 2.835 ;
        RECT 3.410 3.045 3.670 3.255 ;
        RECT 3.410 3.465 3.670 3.675 ;
        RECT 3.460 2.415 3.620 2.625 ;
        RECT 3.460 2.835 3.620 3.045 ;
        RECT 3.460 3.255 3.620 3.465 ;
    END
  END yb
  PIN PC1
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.620 0.820 4.420 ;
    END
  END PC1
  PIN PC3
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 0.620 1.780 4.420 ;
    END
  END PC3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 3.840 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.095 2.625 3.160 2.835 ;
      RECT 0.095 3.045 0.355 3.255 ;
      RECT 0.095 3.465 0.865 3.675 ;
      RECT 0.145 0.220 0.305 1.080 ;
      RECT 0.145 2.835 0.305 3.045 ;
      RECT 0.145 3.255 0.305 3.465 ;
      RECT 0.655 0.480 0.815 1.365 ;
      RECT 0.655 3.675 0.815 4.560 ;
      RECT 1.165 0.220 1.325 1.080 ;
      RECT 1.165 3.675 1.325 4.560 ;
      RECT 1.370 2.205 2.395 2.415 ;
      RECT 1.625 3.045 1.885 3.255 ;
      RECT 1.625 3.465 1.885 3.675 ;
      RECT 1.675 0.480 1.835 1.365 ;
      RECT 1.675 2.835 1.835 3.045 ;
      RECT 1.675 3.255 1.835 3.465 ;
      RECT 1.675 3.675 1.835 4.560 ;
      RECT 2.185 0.220 2.345 1.080 ;
      RECT 2.185 3.675 2.345 4.560 ;
      RECT 2.645 3.465 3.160 3.675 ;
      RECT 2.695 0.480 2.855 1.365 ;
      RECT 2.695 3.675 2.855 4.560 ;
      RECT 2.900 3.045 3.160 3.255 ;
      RECT 2.950 2.835 3.110 3.045 ;
      RECT 2.950 3.255 3.110 3.465 ;
      RECT 3.205 0.480 3.365 1.365 ;
  END
END trng_bit

MACRO conv_dr2c
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN conv_dr2c 0 0 ;
  SIZE 4.320 BY 5.040 ;
  SYMMETRY X ;
  SITE senrec_site ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.370 2.625 2.395 2.835 ;
    END
  END a
  PIN ab
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.370 2.205 2.395 2.415 ;
    END
  END ab
  PIN q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.785 0.355 1.995 ;
        RECT 0.095 2.205 0.355 2.415 ;
        RECT 0.095 2.625 0.865 2.835 ;
        RECT 0.095 3.045 0.355 3.255 ;
        RECT 0.145 1.995 0.305 2.205 ;
        RECT 0.145 2.415 0.305 2.625 ;
        RECT 0.145 2.835 0.305 3.045 ;
    END
  END q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 4.320 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.320 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.145 0.480 0.305 1.785 ;
      RECT 0.145 3.255 0.305 4.560 ;
      RECT 0.605 1.785 1.375 1.995 ;
      RECT 0.655 0.220 0.815 1.080 ;
      RECT 0.655 3.660 0.815 4.820 ;
      RECT 1.165 0.480 1.325 1.785 ;
      RECT 1.675 0.220 1.835 1.280 ;
      RECT 2.135 1.785 2.905 1.995 ;
      RECT 2.135 3.045 2.905 3.255 ;
      RECT 2.185 0.480 2.345 1.785 ;
      RECT 2.185 3.255 2.345 4.560 ;
      RECT 2.645 2.205 2.905 2.415 ;
      RECT 2.645 2.625 4.180 2.835 ;
      RECT 2.695 0.480 2.855 1.785 ;
      RECT 2.695 1.995 2.855 2.205 ;
      RECT 2.695 2.415 2.855 2.625 ;
      RECT 2.695 2.835 2.855 3.045 ;
      RECT 2.695 4.260 2.855 4.820 ;
      RECT 3.155 3.045 3.670 3.255 ;
      RECT 3.205 0.220 3.365 0.780 ;
      RECT 3.205 3.255 3.365 4.560 ;
      RECT 3.410 1.785 3.925 1.995 ;
      RECT 3.410 2.205 3.670 2.415 ;
      RECT 3.460 1.995 3.620 2.205 ;
      RECT 3.715 0.480 3.875 1.785 ;
  END
END conv_dr2c

MACRO conv_c2dr
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN conv_c2dr 0 0 ;
  SIZE 4.320 BY 5.040 ;
  SYMMETRY X ;
  SITE senrec_site ;
  PIN d
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.900 2.625 3.925 2.835 ;
    END
  END d
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.205 0.610 2.415 ;
        RECT 0.095 2.625 0.355 2.835 ;
        RECT 0.095 3.045 0.355 3.255 ;
        RECT 0.145 2.415 0.305 2.625 ;
        RECT 0.145 2.835 0.305 3.045 ;
        RECT 0.350 1.365 1.375 1.575 ;
    END
  END y
  PIN yb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.115 3.045 1.630 3.255 ;
        RECT 1.370 2.205 2.395 2.415 ;
        RECT 1.370 2.625 1.630 2.835 ;
        RECT 1.420 2.415 1.580 2.625 ;
        RECT 1.420 2.835 1.580 3.045 ;
        RECT 2.135 1.365 2.905 1.575 ;
        RECT 2.135 1.785 2.395 1.995 ;
        RECT 2.185 1.575 2.345 1.785 ;
        RECT 2.185 1.995 2.345 2.205 ;
    END
  END yb
  PIN PC1
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.620 0.820 4.420 ;
    END
  END PC1
  PIN PC3
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 0.620 1.780 4.420 ;
    END
  END PC3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 4.320 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.320 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.145 3.255 0.305 4.560 ;
      RECT 0.350 1.785 1.120 1.995 ;
      RECT 0.605 2.625 1.120 2.835 ;
      RECT 0.605 3.045 0.865 3.255 ;
      RECT 0.655 0.220 0.815 1.080 ;
      RECT 0.655 2.835 0.815 3.045 ;
      RECT 0.655 3.255 0.815 4.560 ;
      RECT 0.860 2.205 1.120 2.415 ;
      RECT 0.910 1.995 1.070 2.205 ;
      RECT 0.910 2.415 1.070 2.625 ;
      RECT 1.165 0.480 1.325 1.365 ;
      RECT 1.165 3.255 1.325 4.560 ;
      RECT 1.370 1.785 1.885 1.995 ;
      RECT 1.625 1.365 1.885 1.575 ;
      RECT 1.675 0.220 1.835 1.080 ;
      RECT 1.675 1.575 1.835 1.785 ;
      RECT 2.185 0.480 2.345 1.365 ;
      RECT 2.645 1.785 3.415 1.995 ;
      RECT 2.695 0.220 2.855 1.080 ;
      RECT 2.695 3.660 2.855 4.820 ;
      RECT 3.155 1.365 4.180 1.575 ;
      RECT 3.155 3.045 4.180 3.255 ;
      RECT 3.205 0.480 3.365 1.365 ;
      RECT 3.205 1.575 3.365 1.785 ;
      RECT 3.205 3.255 3.365 4.560 ;
  END
END conv_c2dr

MACRO ecrl_and2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ecrl_and2 0 0 ;
  SIZE 9.600 BY 5.040 ;
  SYMMETRY X ;
  SITE senrec_site ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.470 2.625 8.260 2.835 ;
        RECT 8.000 2.205 8.770 2.415 ;
        RECT 8.050 2.415 8.210 2.625 ;
        RECT 8.510 2.625 9.280 2.835 ;
        RECT 8.560 2.415 8.720 2.625 ;
        RECT 9.020 2.205 9.280 2.415 ;
        RECT 9.070 2.415 9.230 2.625 ;
    END
  END a
  PIN ab
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.705 3.045 7.240 3.255 ;
    END
  END ab
  PIN b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.215 3.465 7.240 3.675 ;
    END
  END b
  PIN bb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.745 3.465 8.770 3.675 ;
    END
  END bb
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.115 2.625 2.395 2.835 ;
        RECT 1.115 3.045 1.375 3.255 ;
        RECT 1.115 3.465 1.375 3.675 ;
        RECT 1.165 2.835 1.325 3.045 ;
        RECT 1.165 3.255 1.325 3.465 ;
        RECT 1.880 1.365 2.395 1.575 ;
        RECT 2.135 3.045 2.395 3.255 ;
        RECT 2.185 2.835 2.345 3.045 ;
        RECT 6.725 1.365 6.985 1.575 ;
        RECT 6.725 1.785 8.260 1.995 ;
        RECT 6.775 1.575 6.935 1.785 ;
        RECT 7.490 3.045 9.025 3.255 ;
        RECT 8.000 1.365 9.025 1.575 ;
        RECT 8.050 1.575 8.210 1.785 ;
    END
  END y
  PIN yb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.365 0.610 1.575 ;
        RECT 0.095 2.205 1.375 2.415 ;
        RECT 0.095 2.625 0.610 2.835 ;
        RECT 2.135 3.465 5.710 3.675 ;
        RECT 4.430 3.045 5.200 3.255 ;
        RECT 4.990 3.255 5.150 3.465 ;
        RECT 5.195 1.365 5.455 1.575 ;
        RECT 5.195 1.785 5.710 1.995 ;
        RECT 5.245 1.575 5.405 1.785 ;
    END
  END yb
  PIN PC1
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.620 0.820 4.420 ;
    END
  END PC1
  PIN PC2
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 0.620 1.780 4.420 ;
    END
  END PC2
  PIN PC3
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 2.540 0.620 2.740 4.420 ;
    END
  END PC3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 9.600 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 9.600 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.145 0.480 0.305 1.365 ;
      RECT 0.350 1.785 1.120 1.995 ;
      RECT 0.350 3.465 0.865 3.675 ;
      RECT 0.605 3.045 0.865 3.255 ;
      RECT 0.655 0.480 0.815 1.080 ;
      RECT 0.655 3.255 0.815 3.465 ;
      RECT 0.655 3.675 0.815 4.560 ;
      RECT 0.860 1.365 1.375 1.575 ;
      RECT 0.910 1.575 1.070 1.785 ;
      RECT 1.165 0.480 1.325 1.365 ;
      RECT 1.165 3.675 1.325 4.560 ;
      RECT 1.370 1.785 3.925 1.995 ;
      RECT 1.625 3.045 1.885 3.255 ;
      RECT 1.625 3.465 1.885 3.675 ;
      RECT 1.675 0.480 1.835 1.080 ;
      RECT 1.675 3.255 1.835 3.465 ;
      RECT 1.675 3.675 1.835 4.560 ;
      RECT 1.880 2.205 4.435 2.415 ;
      RECT 2.185 0.480 2.345 1.365 ;
      RECT 2.185 3.675 2.345 4.560 ;
      RECT 2.645 1.365 3.415 1.575 ;
      RECT 2.695 0.480 2.855 1.365 ;
      RECT 2.900 3.045 4.180 3.255 ;
      RECT 3.205 0.480 3.365 1.080 ;
      RECT 3.665 1.365 3.925 1.575 ;
      RECT 3.715 0.220 3.875 1.080 ;
      RECT 3.715 1.575 3.875 1.785 ;
      RECT 3.920 2.625 6.220 2.835 ;
      RECT 3.970 2.835 4.130 3.045 ;
      RECT 4.175 1.785 4.435 1.995 ;
      RECT 4.225 0.480 4.385 1.080 ;
      RECT 4.225 1.995 4.385 2.205 ;
      RECT 4.685 1.365 4.945 1.575 ;
      RECT 4.685 1.785 4.945 1.995 ;
      RECT 4.685 2.205 7.750 2.415 ;
      RECT 4.735 0.480 4.895 1.365 ;
      RECT 4.735 1.575 4.895 1.785 ;
      RECT 4.735 1.995 4.895 2.205 ;
      RECT 5.245 0.480 5.405 1.365 ;
      RECT 5.705 1.365 6.220 1.575 ;
      RECT 5.755 0.480 5.915 1.365 ;
      RECT 6.265 0.220 6.425 1.080 ;
      RECT 6.775 0.480 6.935 1.365 ;
      RECT 7.235 1.365 7.750 1.575 ;
      RECT 7.285 0.480 7.445 1.365 ;
    LAYER Metal2 ;
      RECT 0.140 1.300 0.340 2.900 ;
      RECT 2.060 1.300 2.260 2.900 ;
      RECT 3.020 1.300 3.220 3.320 ;
      RECT 4.940 2.980 5.140 3.740 ;
      RECT 5.420 1.720 5.620 3.740 ;
      RECT 5.900 1.300 6.100 2.900 ;
      RECT 7.340 1.300 7.540 2.480 ;
      RECT 8.780 1.300 8.980 3.320 ;
  END
END ecrl_and2

MACRO tamper_pc
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tamper_pc 0 0 ;
  SIZE 6.720 BY 5.040 ;
  SYMMETRY X ;
  SITE senrec_site ;
  PIN mon
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.195 3.260 6.475 3.470 ;
    END
  END mon
  PIN flag
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.260 0.610 1.470 ;
        RECT 0.095 2.860 0.610 3.070 ;
        RECT 0.095 3.260 0.610 3.470 ;
        RECT 0.145 3.070 0.305 3.260 ;
        RECT 0.400 3.070 0.560 3.260 ;
        RECT 0.605 2.460 4.435 2.670 ;
        RECT 4.175 1.260 4.945 1.470 ;
        RECT 4.175 2.860 4.435 3.070 ;
        RECT 4.175 3.260 4.945 3.470 ;
        RECT 4.225 2.670 4.385 2.860 ;
        RECT 4.225 3.070 4.385 3.260 ;
    END
  END flag
  PIN flagb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.860 1.260 1.375 1.470 ;
        RECT 0.860 1.660 1.120 1.870 ;
        RECT 0.910 1.470 1.070 1.660 ;
        RECT 1.880 2.060 5.200 2.270 ;
        RECT 2.900 3.260 3.415 3.470 ;
        RECT 4.685 2.460 5.200 2.670 ;
        RECT 4.685 2.860 6.220 3.070 ;
        RECT 4.735 2.670 4.895 2.860 ;
        RECT 4.990 2.270 5.150 2.460 ;
        RECT 5.195 1.260 6.475 1.470 ;
        RECT 5.960 1.660 6.475 1.870 ;
        RECT 5.960 2.060 6.220 2.270 ;
        RECT 5.960 2.460 6.220 2.670 ;
        RECT 6.010 1.870 6.170 2.060 ;
        RECT 6.010 2.270 6.170 2.460 ;
        RECT 6.010 2.670 6.170 2.860 ;
        RECT 6.265 1.470 6.425 1.660 ;
    END
  END flagb
  PIN PC1
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.620 0.820 4.420 ;
    END
  END PC1
  PIN PC2
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 0.620 1.780 4.420 ;
    END
  END PC2
  PIN PC3
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 2.540 0.620 2.740 4.420 ;
    END
  END PC3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 6.720 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.720 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.145 0.480 0.305 1.260 ;
      RECT 0.305 3.070 0.400 3.260 ;
      RECT 0.350 1.660 0.610 1.870 ;
      RECT 0.350 2.060 0.865 2.270 ;
      RECT 0.400 1.870 0.560 2.060 ;
      RECT 0.655 0.220 0.815 0.780 ;
      RECT 1.115 2.860 2.140 3.070 ;
      RECT 1.115 3.260 1.375 3.470 ;
      RECT 1.165 0.480 1.325 1.260 ;
      RECT 1.165 3.070 1.325 3.260 ;
      RECT 1.165 3.470 1.325 4.560 ;
      RECT 1.370 1.660 3.415 1.870 ;
      RECT 1.370 2.060 1.630 2.270 ;
      RECT 1.420 1.870 1.580 2.060 ;
      RECT 1.575 3.965 1.835 4.255 ;
      RECT 1.625 1.260 1.885 1.470 ;
      RECT 1.675 0.480 1.835 1.260 ;
      RECT 1.675 1.470 1.835 1.660 ;
      RECT 1.675 3.660 1.835 3.965 ;
      RECT 1.675 4.255 1.835 4.560 ;
      RECT 1.880 3.260 2.395 3.470 ;
      RECT 2.135 1.260 3.415 1.470 ;
      RECT 2.185 0.480 2.345 1.260 ;
      RECT 2.185 3.470 2.345 4.560 ;
      RECT 2.390 2.860 3.925 3.070 ;
      RECT 3.205 0.480 3.365 1.260 ;
      RECT 3.205 3.470 3.365 4.560 ;
      RECT 3.665 1.260 3.925 1.470 ;
      RECT 3.665 1.660 5.710 1.870 ;
      RECT 3.665 3.260 3.925 3.470 ;
      RECT 3.715 0.480 3.875 1.260 ;
      RECT 3.715 1.470 3.875 1.660 ;
      RECT 3.715 3.070 3.875 3.260 ;
      RECT 3.715 3.470 3.875 4.560 ;
      RECT 4.225 0.480 4.385 1.260 ;
      RECT 4.225 3.470 4.385 4.560 ;
      RECT 4.735 0.220 4.895 1.080 ;
      RECT 5.245 0.480 5.405 1.260 ;
      RECT 5.450 2.060 5.710 2.270 ;
      RECT 5.450 2.460 5.710 2.670 ;
      RECT 5.500 1.870 5.660 2.060 ;
      RECT 5.500 2.270 5.660 2.460 ;
      RECT 5.755 0.220 5.915 0.880 ;
      RECT 6.265 0.220 6.425 0.880 ;
    LAYER Metal2 ;
      RECT 0.140 1.195 0.340 3.135 ;
      RECT 2.060 1.595 2.260 3.535 ;
      RECT 3.020 1.995 3.220 3.535 ;
      RECT 4.460 1.195 4.660 3.535 ;
  END
END tamper_pc

MACRO nsrb_buf
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN nsrb_buf 0 0 ;
  SIZE 14.400 BY 5.040 ;
  SYMMETRY X ;
  SITE senrec_site ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.350 3.045 1.630 3.255 ;
        RECT 1.370 1.785 2.395 1.995 ;
    END
  END a
  PIN ab
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.860 2.205 2.395 2.415 ;
    END
  END ab
  PIN z
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.590 3.045 8.635 3.255 ;
    END
  END z
  PIN zb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.100 2.205 8.635 2.415 ;
    END
  END zb
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.505 3.045 5.275 3.255 ;
        RECT 4.505 3.465 4.765 3.675 ;
        RECT 4.555 3.255 4.715 3.465 ;
        RECT 5.015 1.365 5.785 1.575 ;
        RECT 10.745 3.045 11.515 3.255 ;
        RECT 10.745 3.465 11.005 3.675 ;
        RECT 10.795 3.255 10.955 3.465 ;
        RECT 11.255 1.365 12.025 1.575 ;
        RECT 11.255 1.785 11.515 1.995 ;
        RECT 11.305 1.575 11.465 1.785 ;
        RECT 12.575 1.365 12.835 1.575 ;
        RECT 12.575 1.785 13.855 1.995 ;
        RECT 12.625 1.575 12.785 1.785 ;
    END
  END y
  PIN yb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.975 1.365 3.745 1.575 ;
        RECT 3.230 1.785 3.490 1.995 ;
        RECT 3.230 2.205 4.000 2.415 ;
        RECT 3.280 1.575 3.440 1.785 ;
        RECT 3.280 1.995 3.440 2.205 ;
        RECT 3.740 2.625 4.255 2.835 ;
        RECT 3.790 2.415 3.950 2.625 ;
        RECT 3.995 3.045 4.255 3.255 ;
        RECT 3.995 3.465 4.255 3.675 ;
        RECT 4.045 2.835 4.205 3.045 ;
        RECT 4.045 3.255 4.205 3.465 ;
        RECT 9.215 1.365 9.985 1.575 ;
        RECT 9.980 3.045 10.495 3.255 ;
        RECT 10.235 3.465 10.495 3.675 ;
        RECT 10.285 3.255 10.445 3.465 ;
        RECT 12.575 2.205 14.110 2.415 ;
        RECT 13.595 1.365 14.110 1.575 ;
    END
  END yb
  PIN PC1
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.620 0.820 4.420 ;
        RECT 6.860 0.620 7.060 4.420 ;
    END
  END PC1
  PIN PC2
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 4.460 0.620 4.660 4.420 ;
    END
  END PC2
  PIN PC3
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 10.700 0.620 10.900 4.420 ;
    END
  END PC3
  PIN PC5
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 3.500 0.620 3.700 4.420 ;
    END
  END PC5
  PIN PC6
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 9.740 0.620 9.940 4.420 ;
    END
  END PC6
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 14.400 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 14.400 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.095 1.365 0.610 1.575 ;
      RECT 0.095 1.785 0.865 1.995 ;
      RECT 0.095 2.205 0.610 2.415 ;
      RECT 0.095 2.625 2.140 2.835 ;
      RECT 0.095 3.465 0.610 3.675 ;
      RECT 0.145 0.480 0.305 1.365 ;
      RECT 0.145 1.995 0.305 2.205 ;
      RECT 0.145 3.675 0.305 4.560 ;
      RECT 0.615 0.635 0.825 0.925 ;
      RECT 0.615 4.115 0.825 4.405 ;
      RECT 0.655 0.480 0.815 0.635 ;
      RECT 0.655 0.925 0.815 1.080 ;
      RECT 0.655 3.960 0.815 4.115 ;
      RECT 0.655 4.405 0.815 4.560 ;
      RECT 0.860 1.365 2.395 1.575 ;
      RECT 0.860 3.465 1.375 3.675 ;
      RECT 1.165 0.480 1.325 1.365 ;
      RECT 1.165 3.675 1.325 4.560 ;
      RECT 1.625 3.465 2.650 3.675 ;
      RECT 1.675 3.675 1.835 4.560 ;
      RECT 1.880 3.045 2.395 3.255 ;
      RECT 1.930 2.835 2.090 3.045 ;
      RECT 2.975 3.465 3.745 3.675 ;
      RECT 3.230 2.625 3.490 2.835 ;
      RECT 3.230 3.045 3.745 3.255 ;
      RECT 3.280 2.835 3.440 3.045 ;
      RECT 3.535 0.480 3.695 1.365 ;
      RECT 3.535 3.675 3.695 4.560 ;
      RECT 3.740 1.785 4.255 1.995 ;
      RECT 3.995 1.365 4.255 1.575 ;
      RECT 4.045 0.480 4.205 1.365 ;
      RECT 4.045 1.575 4.205 1.785 ;
      RECT 4.045 3.675 4.205 4.560 ;
      RECT 4.250 2.205 4.765 2.415 ;
      RECT 4.505 1.365 4.765 1.575 ;
      RECT 4.505 1.785 5.275 1.995 ;
      RECT 4.555 0.480 4.715 1.365 ;
      RECT 4.555 1.575 4.715 1.785 ;
      RECT 4.555 3.675 4.715 4.560 ;
      RECT 5.015 2.205 5.530 2.415 ;
      RECT 5.015 3.465 5.785 3.675 ;
      RECT 5.065 0.480 5.225 1.365 ;
      RECT 5.065 1.995 5.225 2.205 ;
      RECT 5.065 3.675 5.225 4.560 ;
      RECT 6.335 1.365 6.595 1.575 ;
      RECT 6.335 1.785 8.635 1.995 ;
      RECT 6.335 3.465 6.850 3.675 ;
      RECT 6.385 0.480 6.545 1.365 ;
      RECT 6.385 1.575 6.545 1.785 ;
      RECT 6.385 3.675 6.545 4.560 ;
      RECT 6.590 2.205 6.850 2.415 ;
      RECT 6.590 2.625 7.105 2.835 ;
      RECT 6.640 2.415 6.800 2.625 ;
      RECT 6.855 0.635 7.065 0.925 ;
      RECT 6.855 4.115 7.065 4.405 ;
      RECT 6.895 0.480 7.055 0.635 ;
      RECT 6.895 0.925 7.055 1.080 ;
      RECT 6.895 3.960 7.055 4.115 ;
      RECT 6.895 4.405 7.055 4.560 ;
      RECT 7.100 1.365 8.890 1.575 ;
      RECT 7.100 3.465 7.615 3.675 ;
      RECT 7.405 0.480 7.565 1.365 ;
      RECT 7.405 3.675 7.565 4.560 ;
      RECT 7.865 3.465 8.890 3.675 ;
      RECT 7.915 3.675 8.075 4.560 ;
      RECT 9.215 3.465 9.985 3.675 ;
      RECT 9.470 1.785 9.985 1.995 ;
      RECT 9.470 2.205 9.730 2.415 ;
      RECT 9.470 2.625 10.240 2.835 ;
      RECT 9.470 3.045 9.730 3.255 ;
      RECT 9.520 1.995 9.680 2.205 ;
      RECT 9.520 2.835 9.680 3.045 ;
      RECT 9.520 3.255 9.680 3.465 ;
      RECT 9.775 0.480 9.935 1.365 ;
      RECT 9.775 3.675 9.935 4.560 ;
      RECT 9.980 2.205 10.495 2.415 ;
      RECT 10.030 2.415 10.190 2.625 ;
      RECT 10.235 1.365 10.495 1.575 ;
      RECT 10.235 1.785 10.495 1.995 ;
      RECT 10.285 0.480 10.445 1.365 ;
      RECT 10.285 1.575 10.445 1.785 ;
      RECT 10.285 1.995 10.445 2.205 ;
      RECT 10.285 3.675 10.445 4.560 ;
      RECT 10.490 2.625 11.005 2.835 ;
      RECT 10.745 1.365 11.005 1.575 ;
      RECT 10.745 1.785 11.005 1.995 ;
      RECT 10.745 2.205 11.515 2.415 ;
      RECT 10.795 0.480 10.955 1.365 ;
      RECT 10.795 1.575 10.955 1.785 ;
      RECT 10.795 1.995 10.955 2.205 ;
      RECT 10.795 3.675 10.955 4.560 ;
      RECT 11.255 2.625 11.770 2.835 ;
      RECT 11.255 3.465 12.025 3.675 ;
      RECT 11.305 0.480 11.465 1.365 ;
      RECT 11.305 2.415 11.465 2.625 ;
      RECT 11.305 3.675 11.465 4.560 ;
      RECT 12.625 0.480 12.785 1.365 ;
      RECT 13.135 0.220 13.295 1.080 ;
      RECT 13.645 0.480 13.805 1.365 ;
    LAYER Metal2 ;
      RECT 0.140 1.300 0.340 3.740 ;
      RECT 2.060 0.905 2.260 1.625 ;
      RECT 2.060 3.005 2.260 4.555 ;
      RECT 3.020 0.485 3.220 1.615 ;
      RECT 3.020 3.425 3.220 4.555 ;
      RECT 4.940 0.905 5.140 2.035 ;
      RECT 4.940 3.005 5.140 4.555 ;
      RECT 6.380 1.720 6.580 3.740 ;
      RECT 8.300 0.905 8.500 2.035 ;
      RECT 8.300 3.425 8.500 4.145 ;
      RECT 9.260 0.485 9.460 1.615 ;
      RECT 10.220 0.905 10.420 2.455 ;
      RECT 11.180 2.165 11.380 4.135 ;
      RECT 11.660 1.325 11.860 4.555 ;
      RECT 12.620 0.485 12.820 2.455 ;
      RECT 13.580 1.745 13.780 4.555 ;
    LAYER Metal3 ;
      RECT 0.575 3.890 7.105 4.090 ;
      RECT 2.015 0.950 5.185 1.150 ;
      RECT 2.015 4.310 3.265 4.510 ;
      RECT 2.975 0.530 12.865 0.730 ;
      RECT 4.895 4.310 13.825 4.510 ;
      RECT 8.255 0.950 10.465 1.150 ;
      RECT 8.255 3.890 11.425 4.090 ;
  END
END nsrb_buf

END LIBRARY
