VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__p2s_1
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 4.600 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN A_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.065 1.445 1.695 1.615 ;
        END
    END A_H
    PIN A_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.445 1.445 3.075 1.615 ;
        END
    END A_L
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
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.905 3.485 3.075 4.335 ;
        END
    END Y
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 4.600 0.170 ;
            RECT 0.000 5.270 4.600 5.610 ;
            RECT 0.145 1.020 0.315 3.995 ;
            RECT 0.145 1.020 0.545 1.190 ;
            RECT 0.315 1.020 0.375 1.205 ;
            RECT 0.375 0.515 0.545 1.205 ;
            RECT 0.375 4.250 0.545 4.845 ;
            RECT 0.375 4.250 1.235 4.420 ;
            RECT 0.375 4.625 0.545 4.955 ;
            RECT 0.605 1.450 0.775 1.780 ;
            RECT 0.605 1.530 0.775 3.315 ;
            RECT 0.605 2.975 2.845 3.145 ;
            RECT 0.605 3.145 1.235 3.315 ;
            RECT 0.605 3.660 0.775 3.990 ;
            RECT 0.835 0.000 1.005 0.765 ;
            RECT 0.835 0.515 1.005 1.205 ;
            RECT 0.835 4.625 1.005 4.955 ;
            RECT 0.835 4.760 1.005 5.440 ;
            RECT 1.065 2.040 1.235 2.370 ;
            RECT 1.065 2.040 2.155 2.210 ;
            RECT 1.065 3.070 1.235 3.400 ;
            RECT 1.065 3.230 1.235 4.420 ;
            RECT 1.295 0.515 1.465 1.205 ;
            RECT 1.295 4.625 1.465 4.955 ;
            RECT 1.295 4.675 1.695 4.845 ;
            RECT 1.465 4.605 1.525 4.775 ;
            RECT 1.465 4.625 1.525 4.845 ;
            RECT 1.525 1.615 1.695 1.780 ;
            RECT 1.525 3.740 1.695 4.845 ;
            RECT 1.525 4.590 1.925 4.760 ;
            RECT 1.695 4.630 1.755 4.800 ;
            RECT 1.985 3.660 2.155 3.990 ;
            RECT 2.215 0.000 2.385 0.765 ;
            RECT 2.215 0.515 2.385 1.205 ;
            RECT 2.445 2.040 2.615 2.370 ;
            RECT 2.445 3.740 2.905 3.910 ;
            RECT 2.445 4.155 2.615 4.845 ;
            RECT 2.445 4.675 2.615 5.440 ;
            RECT 2.675 0.935 3.305 1.105 ;
            RECT 2.675 2.905 2.845 3.235 ;
            RECT 2.675 3.060 3.535 3.230 ;
            RECT 2.905 1.615 3.075 1.780 ;
            RECT 2.905 4.335 3.075 4.845 ;
            RECT 3.135 0.515 3.305 1.205 ;
            RECT 3.365 3.060 3.535 3.910 ;
            RECT 3.365 3.660 3.535 3.990 ;
            RECT 3.595 0.000 3.765 0.765 ;
            RECT 3.595 0.515 3.765 1.205 ;
            RECT 4.055 0.935 4.225 4.760 ;
        LAYER met1 ;
            RECT 0.115 3.765 0.345 4.055 ;
            RECT 0.160 3.840 0.300 4.320 ;
            RECT 0.160 4.055 0.345 4.180 ;
            RECT 0.160 4.180 2.600 4.320 ;
            RECT 0.545 1.500 0.835 1.730 ;
            RECT 0.545 3.710 0.835 3.940 ;
            RECT 0.620 0.950 0.760 1.685 ;
            RECT 0.620 0.950 1.450 1.090 ;
            RECT 0.620 3.755 1.680 3.895 ;
            RECT 1.235 0.905 1.525 1.135 ;
            RECT 1.465 3.710 1.755 3.940 ;
            RECT 1.695 4.560 1.985 4.790 ;
            RECT 1.770 4.605 4.210 4.745 ;
            RECT 1.925 2.010 2.215 2.240 ;
            RECT 1.925 3.710 2.215 3.940 ;
            RECT 2.000 0.950 2.140 2.195 ;
            RECT 2.000 0.950 4.210 1.090 ;
            RECT 2.000 2.960 2.140 3.895 ;
            RECT 2.385 2.010 2.675 2.240 ;
            RECT 2.385 3.710 2.675 3.940 ;
            RECT 2.460 2.055 2.600 2.480 ;
            RECT 2.460 3.755 2.600 4.320 ;
            RECT 2.615 0.905 2.905 1.135 ;
            RECT 3.995 0.905 4.285 1.135 ;
            RECT 3.995 4.560 4.285 4.790 ;
    END
END olrow_pfal__p2s_1
END LIBRARY

