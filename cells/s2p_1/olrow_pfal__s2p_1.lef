VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__s2p_1
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 4.600 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.365 3.825 3.995 3.995 ;
        END
    END A
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 4.600 0.240 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.145 -0.085 0.315 0.085 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0.145 5.355 0.315 5.525 ;
        END
    END VPB
    PIN VPC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 4.600 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 4.600 5.680 ;
        END
    END VPWR
    PIN Y_H
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.145 4.505 0.775 4.675 ;
        END
    END Y_H
    PIN Y_L
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.145 1.445 0.775 1.615 ;
        END
    END Y_L
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 4.600 0.170 ;
            RECT 0.000 5.270 4.600 5.610 ;
            RECT 0.260 2.720 0.430 4.420 ;
            RECT 0.260 2.720 1.580 2.890 ;
            RECT 0.260 4.250 0.545 4.420 ;
            RECT 0.260 4.420 0.545 4.505 ;
            RECT 0.375 0.515 0.545 1.205 ;
            RECT 0.375 4.235 0.545 4.505 ;
            RECT 0.375 4.675 0.545 4.925 ;
            RECT 0.605 1.615 0.775 1.780 ;
            RECT 0.720 3.295 0.890 3.985 ;
            RECT 0.720 3.655 2.040 3.825 ;
            RECT 0.775 1.445 1.465 1.615 ;
            RECT 0.835 0.000 1.005 0.765 ;
            RECT 0.835 0.515 1.005 1.205 ;
            RECT 1.065 2.040 1.235 2.890 ;
            RECT 1.065 4.235 1.235 4.925 ;
            RECT 1.235 2.705 1.410 2.890 ;
            RECT 1.295 0.515 1.465 1.205 ;
            RECT 1.295 0.595 2.155 0.765 ;
            RECT 1.295 1.020 1.465 1.615 ;
            RECT 1.410 2.705 1.580 3.395 ;
            RECT 1.755 0.595 1.925 2.550 ;
            RECT 1.755 2.380 2.040 2.550 ;
            RECT 1.755 3.655 1.925 4.420 ;
            RECT 1.755 4.235 1.925 4.925 ;
            RECT 1.870 2.380 2.040 3.825 ;
            RECT 1.925 0.595 1.985 1.205 ;
            RECT 1.985 0.515 2.155 1.205 ;
            RECT 2.215 1.450 2.385 1.780 ;
            RECT 2.215 1.530 4.455 1.700 ;
            RECT 2.445 0.515 2.615 1.205 ;
            RECT 2.445 4.155 2.615 4.845 ;
            RECT 2.445 4.675 2.615 5.440 ;
            RECT 2.675 2.040 2.845 2.370 ;
            RECT 2.675 2.125 3.535 2.295 ;
            RECT 2.905 0.515 3.075 1.205 ;
            RECT 2.905 4.155 3.075 4.845 ;
            RECT 2.905 4.250 4.455 4.420 ;
            RECT 3.365 2.125 3.535 3.825 ;
            RECT 3.595 0.000 3.765 0.595 ;
            RECT 3.595 0.420 3.765 1.110 ;
            RECT 3.825 3.660 3.995 3.825 ;
            RECT 4.055 0.420 4.225 1.110 ;
            RECT 4.055 0.935 4.225 1.700 ;
            RECT 4.285 1.530 4.455 4.420 ;
        LAYER met1 ;
            RECT 0.315 0.905 0.605 1.135 ;
            RECT 0.390 0.950 1.220 1.090 ;
            RECT 1.005 2.010 1.295 2.240 ;
            RECT 1.005 4.220 1.295 4.450 ;
            RECT 1.080 0.610 1.220 2.195 ;
            RECT 1.080 0.610 3.060 0.750 ;
            RECT 1.080 2.960 1.220 4.405 ;
            RECT 2.385 0.990 2.675 1.220 ;
            RECT 2.460 1.035 2.600 2.480 ;
            RECT 2.845 0.565 3.135 0.795 ;
    END
END olrow_pfal__s2p_1
END LIBRARY

