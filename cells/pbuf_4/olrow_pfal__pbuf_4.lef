VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__pbuf_4
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 9.200 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN A_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 6.585 3.825 7.215 3.995 ;
        END
    END A_H
    PIN A_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.745 3.825 5.375 3.995 ;
        END
    END A_L
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 9.200 0.240 ;
        END
    END VGND
    PIN VPC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 9.200 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 9.200 5.680 ;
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
            RECT 0.000 -0.170 9.200 0.170 ;
            RECT 0.000 5.270 9.200 5.610 ;
            RECT 0.375 0.000 0.545 0.765 ;
            RECT 0.375 0.515 0.545 1.205 ;
            RECT 0.375 4.235 0.545 4.925 ;
            RECT 0.605 1.615 0.775 1.780 ;
            RECT 0.605 1.615 2.155 1.700 ;
            RECT 0.775 1.530 2.155 1.615 ;
            RECT 0.835 0.515 1.005 1.205 ;
            RECT 0.835 3.995 1.005 4.420 ;
            RECT 0.835 4.235 1.005 4.925 ;
            RECT 1.065 2.040 1.235 2.370 ;
            RECT 1.065 2.040 2.155 2.210 ;
            RECT 1.235 3.825 2.615 3.995 ;
            RECT 1.295 0.000 1.465 0.765 ;
            RECT 1.295 0.515 1.465 1.205 ;
            RECT 1.295 4.235 1.465 4.925 ;
            RECT 1.525 1.450 1.695 1.780 ;
            RECT 1.755 0.515 1.925 1.205 ;
            RECT 1.755 3.825 1.925 4.420 ;
            RECT 1.755 4.235 1.925 4.925 ;
            RECT 1.985 1.530 2.155 3.570 ;
            RECT 2.215 0.000 2.385 0.765 ;
            RECT 2.215 0.515 2.385 1.205 ;
            RECT 2.215 4.235 2.385 4.925 ;
            RECT 2.445 1.450 2.615 1.780 ;
            RECT 2.445 1.530 2.615 3.995 ;
            RECT 2.445 1.530 3.535 1.700 ;
            RECT 2.445 2.040 3.995 2.210 ;
            RECT 2.675 0.515 2.845 1.205 ;
            RECT 2.675 4.235 2.845 4.925 ;
            RECT 2.905 2.040 3.075 2.370 ;
            RECT 3.135 0.000 3.305 0.765 ;
            RECT 3.135 0.515 3.305 1.205 ;
            RECT 3.135 4.235 3.305 4.925 ;
            RECT 3.365 1.450 3.535 1.780 ;
            RECT 3.595 0.515 3.765 1.205 ;
            RECT 3.595 3.400 3.765 4.845 ;
            RECT 3.595 4.235 3.765 4.925 ;
            RECT 3.825 2.040 3.995 2.370 ;
            RECT 4.055 0.000 4.225 0.765 ;
            RECT 4.055 0.515 4.225 1.205 ;
            RECT 4.055 4.235 4.225 4.925 ;
            RECT 4.745 0.515 4.915 1.205 ;
            RECT 4.745 1.020 4.915 2.635 ;
            RECT 4.745 1.445 8.595 1.615 ;
            RECT 4.975 3.230 5.145 3.825 ;
            RECT 4.975 3.230 5.605 3.400 ;
            RECT 4.975 3.740 6.065 3.825 ;
            RECT 5.205 0.515 5.375 1.205 ;
            RECT 5.375 3.825 6.065 3.910 ;
            RECT 5.435 3.070 5.605 3.400 ;
            RECT 5.435 3.145 6.525 3.315 ;
            RECT 5.665 0.515 5.835 1.205 ;
            RECT 5.665 1.020 5.835 1.615 ;
            RECT 5.895 3.660 6.065 3.990 ;
            RECT 6.125 0.515 6.295 1.205 ;
            RECT 6.355 3.070 6.525 3.400 ;
            RECT 6.585 0.515 6.755 1.205 ;
            RECT 6.585 1.020 6.755 1.615 ;
            RECT 6.815 3.230 6.985 3.825 ;
            RECT 6.815 3.230 7.445 3.400 ;
            RECT 6.815 3.740 7.905 3.825 ;
            RECT 7.045 0.515 7.215 1.205 ;
            RECT 7.215 3.825 7.905 3.910 ;
            RECT 7.275 3.070 7.445 3.400 ;
            RECT 7.275 3.145 8.365 3.315 ;
            RECT 7.505 0.515 7.675 1.205 ;
            RECT 7.505 1.020 7.675 1.615 ;
            RECT 7.735 3.660 7.905 3.990 ;
            RECT 7.965 0.515 8.135 1.205 ;
            RECT 8.195 3.070 8.365 3.400 ;
            RECT 8.425 0.515 8.595 1.205 ;
            RECT 8.425 1.020 8.595 1.615 ;
        LAYER met1 ;
            RECT 0.315 4.220 0.605 4.450 ;
            RECT 0.390 2.960 0.530 4.405 ;
            RECT 0.390 4.265 4.210 4.405 ;
            RECT 0.775 0.565 1.065 0.795 ;
            RECT 0.850 0.610 8.120 0.750 ;
            RECT 1.235 4.220 1.525 4.450 ;
            RECT 1.695 0.565 1.985 0.795 ;
            RECT 1.770 0.610 1.910 1.685 ;
            RECT 1.770 1.545 2.600 1.685 ;
            RECT 1.925 2.010 2.215 2.240 ;
            RECT 1.925 3.370 2.215 3.600 ;
            RECT 2.000 2.055 3.060 2.195 ;
            RECT 2.000 3.415 3.750 3.555 ;
            RECT 2.155 4.220 2.445 4.450 ;
            RECT 2.385 1.500 2.675 1.730 ;
            RECT 2.615 0.990 2.905 1.220 ;
            RECT 2.615 4.645 2.905 4.875 ;
            RECT 2.690 1.035 6.280 1.175 ;
            RECT 2.690 4.690 3.750 4.830 ;
            RECT 2.905 1.035 2.920 1.220 ;
            RECT 2.920 1.035 3.060 2.195 ;
            RECT 3.075 4.220 3.365 4.450 ;
            RECT 3.535 0.990 3.825 1.220 ;
            RECT 3.535 3.370 3.825 3.600 ;
            RECT 3.535 4.645 3.825 4.875 ;
            RECT 3.995 4.220 4.285 4.450 ;
            RECT 4.685 2.435 4.975 2.480 ;
            RECT 5.145 0.990 5.435 1.220 ;
            RECT 6.065 0.990 6.355 1.220 ;
            RECT 6.985 0.565 7.275 0.795 ;
            RECT 7.905 0.565 8.195 0.795 ;
    END
END olrow_pfal__pbuf_4
END LIBRARY

