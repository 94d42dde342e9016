VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__pxor3_1
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 7.360 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN A_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.825 3.825 4.455 3.995 ;
        END
    END A_H
    PIN A_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 5.665 3.825 6.295 3.995 ;
        END
    END A_L
    PIN B_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.905 3.825 3.535 3.995 ;
        END
    END B_H
    PIN B_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.745 3.825 5.375 3.995 ;
        END
    END B_L
    PIN C_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.985 3.825 2.615 3.995 ;
        END
    END C_H
    PIN C_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.065 3.485 1.695 3.655 ;
        END
    END C_L
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 7.360 0.240 ;
        END
    END VGND
    PIN VPC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 7.360 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 7.360 5.680 ;
        END
    END VPWR
    PIN Y_H
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.825 0.765 3.995 1.275 ;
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
            RECT 0.000 -0.170 7.360 0.170 ;
            RECT 0.000 5.270 7.360 5.610 ;
            RECT 0.375 0.515 0.545 1.205 ;
            RECT 0.375 2.040 0.545 4.420 ;
            RECT 0.375 2.040 3.995 2.210 ;
            RECT 0.375 4.235 0.545 4.925 ;
            RECT 0.605 1.615 0.775 1.780 ;
            RECT 0.775 1.445 2.615 1.615 ;
            RECT 0.835 0.000 1.005 0.765 ;
            RECT 0.835 0.515 1.005 1.205 ;
            RECT 0.835 4.235 1.005 4.925 ;
            RECT 1.065 2.040 1.235 2.370 ;
            RECT 1.295 0.515 1.465 1.205 ;
            RECT 1.295 1.020 1.465 1.615 ;
            RECT 1.295 4.235 1.465 4.925 ;
            RECT 1.295 4.675 6.985 4.845 ;
            RECT 1.525 3.230 1.695 3.485 ;
            RECT 1.525 3.230 2.845 3.400 ;
            RECT 1.985 0.515 2.155 1.205 ;
            RECT 2.215 3.660 2.385 3.825 ;
            RECT 2.445 0.515 2.615 1.205 ;
            RECT 2.675 3.070 2.845 3.400 ;
            RECT 2.905 0.515 3.075 1.205 ;
            RECT 2.905 1.020 3.075 1.615 ;
            RECT 3.135 2.635 3.305 3.825 ;
            RECT 3.135 2.635 4.685 2.805 ;
            RECT 3.365 0.515 3.535 1.205 ;
            RECT 3.595 3.070 3.765 3.400 ;
            RECT 3.595 4.250 5.835 4.420 ;
            RECT 3.825 0.515 3.995 0.765 ;
            RECT 3.825 1.275 3.995 2.210 ;
            RECT 4.055 3.230 4.225 3.825 ;
            RECT 4.285 0.515 4.455 1.205 ;
            RECT 4.285 1.020 4.455 1.615 ;
            RECT 4.285 1.445 6.295 1.615 ;
            RECT 4.515 2.635 4.685 3.315 ;
            RECT 4.515 3.070 4.685 3.400 ;
            RECT 4.745 0.515 4.915 1.205 ;
            RECT 4.975 2.635 5.145 3.825 ;
            RECT 4.975 2.635 6.525 2.805 ;
            RECT 5.205 0.515 5.375 1.205 ;
            RECT 5.435 3.070 5.605 3.400 ;
            RECT 5.665 0.515 5.835 1.205 ;
            RECT 5.665 3.995 5.835 4.420 ;
            RECT 5.895 3.660 6.065 3.825 ;
            RECT 6.125 0.515 6.295 1.205 ;
            RECT 6.125 1.020 6.295 1.615 ;
            RECT 6.355 2.635 6.525 3.315 ;
            RECT 6.355 3.070 6.525 3.400 ;
            RECT 6.585 0.515 6.755 1.205 ;
            RECT 6.585 1.020 6.755 1.615 ;
            RECT 6.815 2.040 6.985 4.845 ;
        LAYER met1 ;
            RECT 0.315 0.990 0.605 1.220 ;
            RECT 0.315 2.010 0.605 2.240 ;
            RECT 0.390 1.035 0.530 2.195 ;
            RECT 0.775 4.220 1.065 4.450 ;
            RECT 0.850 2.960 0.990 4.405 ;
            RECT 1.925 0.565 2.215 0.795 ;
            RECT 2.000 0.610 4.900 0.750 ;
            RECT 2.000 1.035 2.140 2.480 ;
            RECT 2.000 1.035 2.600 1.175 ;
            RECT 2.385 0.990 2.675 1.220 ;
            RECT 2.385 1.415 2.675 1.645 ;
            RECT 2.460 1.460 2.600 2.195 ;
            RECT 2.460 2.055 7.200 2.195 ;
            RECT 2.845 1.415 3.135 1.645 ;
            RECT 2.920 1.460 6.740 1.600 ;
            RECT 3.305 0.990 3.595 1.220 ;
            RECT 3.380 1.035 5.360 1.175 ;
            RECT 3.535 3.200 3.825 3.430 ;
            RECT 3.535 4.220 3.825 4.450 ;
            RECT 3.610 3.245 3.750 4.405 ;
            RECT 3.995 3.200 4.285 3.430 ;
            RECT 4.070 3.245 5.590 3.385 ;
            RECT 4.685 0.565 4.975 0.795 ;
            RECT 5.145 0.990 5.435 1.220 ;
            RECT 5.375 3.200 5.665 3.430 ;
            RECT 5.605 0.990 5.895 1.220 ;
            RECT 5.680 1.035 7.200 1.175 ;
            RECT 6.525 1.415 6.815 1.645 ;
            RECT 6.755 2.010 7.045 2.240 ;
            RECT 7.045 2.010 7.060 2.195 ;
            RECT 7.060 1.035 7.200 2.195 ;
    END
END olrow_pfal__pxor3_1
END LIBRARY

