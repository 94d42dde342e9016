VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__pmaj3_1
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 7.820 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN A_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.905 3.825 3.535 3.995 ;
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
    PIN B_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.985 3.825 2.615 3.995 ;
        END
    END B_H
    PIN B_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.825 3.825 4.455 3.995 ;
        END
    END B_L
    PIN C_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 6.125 3.825 6.755 3.995 ;
        END
    END C_H
    PIN C_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 7.505 3.485 7.675 3.995 ;
        END
    END C_L
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 7.820 0.240 ;
        END
    END VGND
    PIN VPC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 7.820 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 7.820 5.680 ;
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
            RECT 0.000 -0.170 7.820 0.170 ;
            RECT 0.000 5.270 7.820 5.610 ;
            RECT 0.260 3.145 0.430 4.420 ;
            RECT 0.260 3.145 1.580 3.315 ;
            RECT 0.260 4.250 0.545 4.420 ;
            RECT 0.260 4.420 0.545 4.505 ;
            RECT 0.375 0.515 0.545 1.205 ;
            RECT 0.375 2.040 2.155 2.210 ;
            RECT 0.375 4.235 0.545 4.505 ;
            RECT 0.375 4.675 0.545 4.925 ;
            RECT 0.605 1.615 0.775 1.780 ;
            RECT 0.720 3.655 0.890 3.985 ;
            RECT 0.720 3.655 1.695 3.825 ;
            RECT 0.775 1.445 1.465 1.615 ;
            RECT 0.835 0.000 1.005 0.765 ;
            RECT 0.835 0.515 1.005 1.205 ;
            RECT 1.065 2.040 1.235 2.370 ;
            RECT 1.065 2.125 1.235 3.315 ;
            RECT 1.065 4.235 1.235 4.925 ;
            RECT 1.235 3.065 1.410 3.315 ;
            RECT 1.295 0.515 1.465 1.205 ;
            RECT 1.295 1.020 1.465 1.615 ;
            RECT 1.410 3.065 1.580 3.395 ;
            RECT 1.525 3.655 1.695 4.420 ;
            RECT 1.525 4.250 1.925 4.420 ;
            RECT 1.695 4.235 1.755 4.420 ;
            RECT 1.755 4.235 1.925 4.925 ;
            RECT 1.985 0.515 2.155 1.205 ;
            RECT 1.985 1.020 2.155 2.210 ;
            RECT 1.985 1.445 3.075 1.615 ;
            RECT 2.215 3.230 2.385 3.825 ;
            RECT 2.445 0.515 2.615 1.205 ;
            RECT 2.675 3.070 2.845 3.400 ;
            RECT 2.675 3.230 3.305 3.400 ;
            RECT 2.905 0.515 3.075 1.205 ;
            RECT 2.905 1.020 3.075 1.615 ;
            RECT 3.135 3.230 3.305 3.825 ;
            RECT 3.595 3.070 3.765 3.400 ;
            RECT 3.825 0.515 3.995 1.205 ;
            RECT 3.825 1.020 3.995 2.635 ;
            RECT 4.055 3.230 4.225 3.825 ;
            RECT 4.515 3.070 4.685 3.400 ;
            RECT 4.515 3.230 5.145 3.400 ;
            RECT 4.745 0.515 4.915 1.205 ;
            RECT 4.975 3.230 5.145 3.825 ;
            RECT 5.205 0.515 5.375 1.205 ;
            RECT 5.435 3.070 5.605 3.400 ;
            RECT 5.665 0.515 5.835 1.205 ;
            RECT 5.665 1.020 6.065 1.190 ;
            RECT 5.835 1.020 5.895 1.205 ;
            RECT 5.895 1.020 6.065 3.570 ;
            RECT 6.355 0.515 6.525 1.205 ;
            RECT 6.355 1.445 7.445 1.615 ;
            RECT 6.585 3.660 6.755 3.825 ;
            RECT 6.815 0.515 6.985 1.205 ;
            RECT 7.045 3.070 7.215 3.400 ;
            RECT 7.045 3.230 7.215 3.655 ;
            RECT 7.045 3.485 7.505 3.655 ;
            RECT 7.275 0.515 7.445 1.205 ;
            RECT 7.275 1.020 7.445 1.615 ;
        LAYER met1 ;
            RECT 0.315 0.990 0.605 1.220 ;
            RECT 0.315 2.010 0.605 2.240 ;
            RECT 0.390 1.035 0.530 2.195 ;
            RECT 1.005 4.220 1.295 4.450 ;
            RECT 1.080 2.960 1.220 4.405 ;
            RECT 1.235 1.415 1.525 1.645 ;
            RECT 1.310 1.460 6.050 1.600 ;
            RECT 1.465 3.625 1.755 3.855 ;
            RECT 1.540 3.670 6.050 3.810 ;
            RECT 2.155 3.200 2.445 3.430 ;
            RECT 2.230 3.245 3.750 3.385 ;
            RECT 2.385 0.565 2.675 0.795 ;
            RECT 2.460 0.610 6.510 0.750 ;
            RECT 3.535 3.200 3.825 3.430 ;
            RECT 3.765 2.435 4.055 2.480 ;
            RECT 3.995 3.200 4.285 3.430 ;
            RECT 4.070 3.245 5.590 3.385 ;
            RECT 4.685 0.990 4.975 1.220 ;
            RECT 4.760 1.035 4.900 1.600 ;
            RECT 5.145 0.990 5.435 1.220 ;
            RECT 5.220 1.035 6.510 1.175 ;
            RECT 5.375 3.200 5.665 3.430 ;
            RECT 5.835 1.415 6.125 1.645 ;
            RECT 5.835 3.370 6.125 3.600 ;
            RECT 5.835 3.600 6.050 3.670 ;
            RECT 5.910 3.415 6.050 3.810 ;
            RECT 6.295 0.565 6.585 0.795 ;
            RECT 6.295 1.415 6.585 1.645 ;
            RECT 6.370 1.035 6.510 1.600 ;
            RECT 6.755 0.990 7.045 1.220 ;
            RECT 6.830 1.035 6.970 2.480 ;
    END
END olrow_pfal__pmaj3_1
END LIBRARY

