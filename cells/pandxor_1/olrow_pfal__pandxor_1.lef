VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__pandxor_1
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
                RECT 1.985 3.825 2.615 3.995 ;
        END
    END A_H
    PIN A_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.825 3.825 4.455 3.995 ;
        END
    END A_L
    PIN B_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.745 3.825 5.375 3.995 ;
        END
    END B_H
    PIN B_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 6.585 3.825 6.755 4.335 ;
        END
    END B_L
    PIN C_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.905 3.825 3.535 3.995 ;
        END
    END C_H
    PIN C_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.365 4.505 3.995 4.675 ;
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
                RECT 2.445 0.765 2.615 1.275 ;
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
            RECT 0.375 2.040 2.615 2.210 ;
            RECT 0.375 4.235 0.545 4.925 ;
            RECT 0.605 1.615 0.775 1.780 ;
            RECT 0.775 1.445 2.155 1.615 ;
            RECT 0.835 0.000 1.005 0.765 ;
            RECT 0.835 0.515 1.005 1.205 ;
            RECT 0.835 4.235 1.005 4.925 ;
            RECT 1.065 2.040 1.235 2.370 ;
            RECT 1.295 0.515 1.465 1.205 ;
            RECT 1.295 1.020 1.465 1.615 ;
            RECT 1.295 2.635 1.465 4.420 ;
            RECT 1.295 2.635 3.075 2.805 ;
            RECT 1.295 4.235 1.465 4.925 ;
            RECT 1.985 0.515 2.155 1.205 ;
            RECT 2.215 3.660 2.385 3.825 ;
            RECT 2.445 0.515 2.615 0.765 ;
            RECT 2.445 1.275 2.615 2.210 ;
            RECT 2.675 3.070 2.845 3.400 ;
            RECT 2.675 3.230 3.305 3.400 ;
            RECT 2.905 0.515 3.075 1.205 ;
            RECT 2.905 1.445 3.075 2.805 ;
            RECT 2.905 1.445 4.455 1.615 ;
            RECT 3.135 3.660 3.305 3.825 ;
            RECT 3.365 0.515 3.535 1.205 ;
            RECT 3.595 2.635 3.765 3.315 ;
            RECT 3.595 2.635 5.145 2.805 ;
            RECT 3.595 3.070 3.765 3.400 ;
            RECT 3.825 0.515 3.995 1.205 ;
            RECT 3.995 4.505 5.145 4.675 ;
            RECT 4.055 3.230 4.225 3.825 ;
            RECT 4.285 0.515 4.455 1.205 ;
            RECT 4.285 1.020 4.455 1.615 ;
            RECT 4.515 3.070 4.685 3.400 ;
            RECT 4.745 0.515 4.915 1.205 ;
            RECT 4.745 1.020 4.915 1.615 ;
            RECT 4.745 1.445 6.755 1.615 ;
            RECT 4.975 2.635 5.145 3.400 ;
            RECT 4.975 3.660 5.145 3.825 ;
            RECT 4.975 3.740 6.065 3.825 ;
            RECT 5.205 0.515 5.375 1.205 ;
            RECT 5.375 3.825 6.065 3.910 ;
            RECT 5.435 3.070 5.605 3.400 ;
            RECT 5.435 3.145 6.525 3.315 ;
            RECT 5.665 0.515 5.835 1.205 ;
            RECT 5.895 3.660 6.065 3.990 ;
            RECT 6.125 0.515 6.295 1.205 ;
            RECT 6.355 3.070 6.525 3.400 ;
            RECT 6.355 3.230 6.525 3.995 ;
            RECT 6.355 3.825 6.585 3.995 ;
            RECT 6.585 0.515 6.755 1.205 ;
            RECT 6.585 1.020 6.755 1.615 ;
        LAYER met1 ;
            RECT 0.315 0.990 0.605 1.220 ;
            RECT 0.315 2.010 0.605 2.240 ;
            RECT 0.390 1.035 0.530 2.195 ;
            RECT 0.775 4.220 1.065 4.450 ;
            RECT 0.850 2.960 0.990 4.405 ;
            RECT 1.195 0.610 1.335 2.480 ;
            RECT 1.195 0.610 3.520 0.750 ;
            RECT 1.540 1.035 1.680 2.025 ;
            RECT 1.540 1.035 2.140 1.175 ;
            RECT 1.540 1.885 5.820 2.025 ;
            RECT 1.925 0.990 2.215 1.220 ;
            RECT 1.925 1.415 2.215 1.645 ;
            RECT 2.000 1.460 3.060 1.600 ;
            RECT 2.385 3.795 2.675 4.025 ;
            RECT 2.460 3.840 4.670 3.980 ;
            RECT 2.845 0.990 3.135 1.220 ;
            RECT 2.845 1.415 3.135 1.645 ;
            RECT 2.920 1.035 5.360 1.175 ;
            RECT 3.075 3.200 3.365 3.430 ;
            RECT 3.150 3.245 4.210 3.385 ;
            RECT 3.305 0.565 3.595 0.795 ;
            RECT 3.765 0.565 4.055 0.795 ;
            RECT 3.840 0.610 6.280 0.750 ;
            RECT 3.995 3.200 4.285 3.430 ;
            RECT 4.455 3.200 4.745 3.430 ;
            RECT 4.530 3.245 4.670 3.980 ;
            RECT 4.915 3.200 5.205 3.430 ;
            RECT 4.915 4.475 5.205 4.705 ;
            RECT 4.990 3.245 5.130 4.660 ;
            RECT 5.145 0.990 5.435 1.220 ;
            RECT 5.605 0.990 5.895 1.220 ;
            RECT 5.680 1.035 5.820 2.025 ;
            RECT 6.065 0.565 6.355 0.795 ;
    END
END olrow_pfal__pandxor_1
END LIBRARY

