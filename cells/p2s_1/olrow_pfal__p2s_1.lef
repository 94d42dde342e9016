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
    SIZE 5.060 BY 5.440 ;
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
                RECT 1.065 3.825 1.695 3.995 ;
        END
    END A_L
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 5.060 0.240 ;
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
                RECT 0.000 2.480 5.060 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 5.060 5.680 ;
        END
    END VPWR
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.825 3.485 3.995 4.335 ;
        END
    END Y
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 5.060 0.170 ;
            RECT 0.000 5.270 5.060 5.610 ;
            RECT 0.145 1.530 0.315 3.400 ;
            RECT 0.145 1.530 0.775 1.700 ;
            RECT 0.375 0.515 0.545 1.205 ;
            RECT 0.375 4.235 0.545 4.925 ;
            RECT 0.605 1.450 0.775 1.780 ;
            RECT 0.605 2.125 0.775 3.825 ;
            RECT 0.605 2.125 1.235 2.295 ;
            RECT 0.605 3.655 0.775 3.985 ;
            RECT 0.835 0.000 1.005 0.765 ;
            RECT 0.835 0.515 1.005 1.205 ;
            RECT 1.065 2.040 1.235 2.370 ;
            RECT 1.065 3.065 1.235 3.395 ;
            RECT 1.065 3.145 1.695 3.315 ;
            RECT 1.295 0.515 1.465 1.205 ;
            RECT 1.295 0.595 1.925 0.765 ;
            RECT 1.295 4.235 1.465 4.925 ;
            RECT 1.295 4.675 1.465 5.440 ;
            RECT 1.525 1.615 1.695 3.315 ;
            RECT 1.525 3.655 1.695 3.825 ;
            RECT 1.525 3.740 3.075 3.825 ;
            RECT 1.695 3.825 3.075 3.910 ;
            RECT 1.985 1.530 2.155 2.210 ;
            RECT 1.985 1.530 2.615 1.700 ;
            RECT 1.985 2.040 2.155 2.370 ;
            RECT 1.985 3.065 2.155 3.395 ;
            RECT 1.985 3.145 2.615 3.315 ;
            RECT 2.215 0.000 2.385 0.765 ;
            RECT 2.215 0.515 2.385 1.205 ;
            RECT 2.215 4.235 2.385 4.925 ;
            RECT 2.445 1.450 2.615 1.780 ;
            RECT 2.445 2.040 2.615 3.315 ;
            RECT 2.905 1.020 3.075 3.400 ;
            RECT 2.905 1.020 3.305 1.190 ;
            RECT 2.905 3.660 3.075 3.990 ;
            RECT 3.075 1.020 3.135 1.205 ;
            RECT 3.135 0.515 3.305 1.205 ;
            RECT 3.365 2.040 3.535 3.655 ;
            RECT 3.365 3.060 3.765 3.230 ;
            RECT 3.365 4.155 3.535 4.845 ;
            RECT 3.365 4.675 3.535 5.440 ;
            RECT 3.535 2.905 3.595 3.235 ;
            RECT 3.595 0.000 3.765 0.765 ;
            RECT 3.595 0.515 3.765 1.205 ;
            RECT 3.595 2.905 3.765 3.235 ;
            RECT 3.825 4.335 3.995 4.845 ;
            RECT 3.995 3.485 4.225 3.655 ;
            RECT 4.055 1.020 4.225 3.655 ;
            RECT 4.515 0.595 4.685 4.845 ;
        LAYER met1 ;
            RECT 0.115 3.170 0.345 3.460 ;
            RECT 0.160 3.245 0.300 4.830 ;
            RECT 0.160 4.690 4.670 4.830 ;
            RECT 0.300 4.645 0.315 4.830 ;
            RECT 0.315 0.990 0.605 1.220 ;
            RECT 0.315 4.645 0.605 4.875 ;
            RECT 0.390 1.035 4.210 1.175 ;
            RECT 0.545 3.200 0.835 3.430 ;
            RECT 0.620 3.245 3.060 3.385 ;
            RECT 1.695 0.565 1.985 0.795 ;
            RECT 1.770 0.610 4.670 0.750 ;
            RECT 1.925 2.010 2.215 2.240 ;
            RECT 2.000 2.055 2.140 2.480 ;
            RECT 2.155 4.220 2.445 4.450 ;
            RECT 2.230 3.245 2.370 4.405 ;
            RECT 2.385 2.010 2.675 2.240 ;
            RECT 2.460 2.055 3.520 2.195 ;
            RECT 2.845 3.200 3.135 3.430 ;
            RECT 3.305 2.010 3.595 2.240 ;
            RECT 3.305 3.455 3.595 3.685 ;
            RECT 3.380 3.500 3.520 4.830 ;
            RECT 3.995 0.990 4.285 1.220 ;
            RECT 4.455 0.565 4.745 0.795 ;
            RECT 4.455 4.645 4.745 4.875 ;
    END
END olrow_pfal__p2s_1
END LIBRARY

