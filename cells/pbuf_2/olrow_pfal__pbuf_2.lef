VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__pbuf_2
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 5.520 BY 5.440 ;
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
                RECT 2.905 3.825 3.535 3.995 ;
        END
    END A_L
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 5.520 0.240 ;
        END
    END VGND
    PIN VPC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 5.520 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 5.520 5.680 ;
        END
    END VPWR
    PIN Y_H
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.605 3.825 1.235 3.995 ;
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
            RECT 0.000 -0.170 5.520 0.170 ;
            RECT 0.000 5.270 5.520 5.610 ;
            RECT 0.375 0.000 0.545 0.765 ;
            RECT 0.375 0.515 0.545 1.205 ;
            RECT 0.375 2.040 1.235 2.210 ;
            RECT 0.375 4.235 0.545 4.925 ;
            RECT 0.605 1.615 0.775 2.210 ;
            RECT 0.835 0.515 1.005 1.205 ;
            RECT 0.835 3.995 1.005 4.420 ;
            RECT 0.835 4.235 1.005 4.925 ;
            RECT 1.065 2.040 1.235 2.370 ;
            RECT 1.065 2.125 1.235 3.570 ;
            RECT 1.235 3.825 1.695 3.995 ;
            RECT 1.295 0.000 1.465 0.765 ;
            RECT 1.295 0.515 1.465 1.205 ;
            RECT 1.295 4.235 1.465 4.925 ;
            RECT 1.525 1.450 1.695 1.780 ;
            RECT 1.525 1.530 1.695 3.995 ;
            RECT 1.525 2.040 2.155 2.210 ;
            RECT 1.755 0.515 1.925 1.205 ;
            RECT 1.755 4.235 1.925 4.925 ;
            RECT 1.985 2.040 2.155 2.370 ;
            RECT 2.215 0.000 2.385 0.765 ;
            RECT 2.215 0.515 2.385 1.205 ;
            RECT 2.215 4.235 2.385 4.925 ;
            RECT 2.905 0.515 3.075 1.205 ;
            RECT 2.905 1.020 3.075 2.635 ;
            RECT 2.905 1.445 4.915 1.615 ;
            RECT 3.135 3.230 3.305 3.825 ;
            RECT 3.135 3.230 3.765 3.400 ;
            RECT 3.365 0.515 3.535 1.205 ;
            RECT 3.595 3.070 3.765 3.400 ;
            RECT 3.825 0.515 3.995 1.205 ;
            RECT 3.825 1.020 3.995 1.615 ;
            RECT 4.055 3.230 4.225 3.825 ;
            RECT 4.055 3.230 4.685 3.400 ;
            RECT 4.285 0.515 4.455 1.205 ;
            RECT 4.515 3.070 4.685 3.400 ;
            RECT 4.745 0.515 4.915 1.205 ;
            RECT 4.745 1.020 4.915 1.615 ;
        LAYER met1 ;
            RECT 0.315 2.010 0.605 2.240 ;
            RECT 0.315 4.220 0.605 4.450 ;
            RECT 0.390 0.610 0.530 2.195 ;
            RECT 0.390 0.610 3.520 0.750 ;
            RECT 0.390 2.960 0.530 4.405 ;
            RECT 0.390 4.265 2.370 4.405 ;
            RECT 0.775 0.990 1.065 1.220 ;
            RECT 0.850 1.035 0.990 1.685 ;
            RECT 0.850 1.035 4.440 1.175 ;
            RECT 0.850 1.545 1.680 1.685 ;
            RECT 1.005 3.370 1.295 3.600 ;
            RECT 1.080 3.415 2.830 3.555 ;
            RECT 1.235 4.220 1.525 4.450 ;
            RECT 1.465 1.500 1.755 1.730 ;
            RECT 1.695 0.565 1.985 0.795 ;
            RECT 1.695 4.645 1.985 4.875 ;
            RECT 1.770 4.690 2.830 4.830 ;
            RECT 2.155 4.220 2.445 4.450 ;
            RECT 2.690 3.415 2.830 4.830 ;
            RECT 2.845 2.435 3.135 2.480 ;
            RECT 3.305 0.565 3.595 0.795 ;
            RECT 4.225 0.990 4.515 1.220 ;
    END
END olrow_pfal__pbuf_2
END LIBRARY

