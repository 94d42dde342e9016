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
                RECT 2.445 4.505 3.075 4.675 ;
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
            RECT 0.000 -0.170 7.360 0.170 ;
            RECT 0.000 5.270 7.360 5.610 ;
            RECT 0.375 0.515 0.545 1.205 ;
            RECT 0.375 4.235 0.545 4.505 ;
            RECT 0.375 4.675 0.545 4.925 ;
            RECT 0.605 1.615 0.775 3.825 ;
            RECT 0.605 3.655 0.890 3.825 ;
            RECT 0.720 3.655 0.890 3.985 ;
            RECT 0.720 3.740 1.695 3.910 ;
            RECT 0.775 1.445 1.695 1.615 ;
            RECT 0.835 0.000 1.005 0.765 ;
            RECT 0.835 0.515 1.005 1.205 ;
            RECT 1.065 2.040 1.235 3.315 ;
            RECT 1.065 3.145 1.580 3.315 ;
            RECT 1.065 4.235 1.235 4.925 ;
            RECT 1.235 3.065 1.410 3.315 ;
            RECT 1.235 3.230 1.410 3.400 ;
            RECT 1.295 0.515 1.465 1.205 ;
            RECT 1.295 1.020 1.465 1.615 ;
            RECT 1.410 3.065 1.580 3.395 ;
            RECT 1.410 3.145 1.580 3.485 ;
            RECT 1.410 3.315 2.040 3.485 ;
            RECT 1.525 1.445 1.695 2.040 ;
            RECT 1.525 1.870 5.835 2.040 ;
            RECT 1.525 3.740 1.695 4.420 ;
            RECT 1.525 4.250 1.925 4.420 ;
            RECT 1.695 4.235 1.755 4.420 ;
            RECT 1.755 4.235 1.925 4.925 ;
            RECT 1.985 0.515 2.155 1.205 ;
            RECT 1.985 1.020 2.155 1.615 ;
            RECT 1.985 1.445 4.915 1.615 ;
            RECT 2.215 3.660 2.385 3.825 ;
            RECT 2.445 0.515 2.615 1.205 ;
            RECT 2.675 3.070 2.845 3.400 ;
            RECT 2.905 0.515 3.075 1.205 ;
            RECT 3.135 3.230 3.305 3.825 ;
            RECT 3.365 0.515 3.535 1.205 ;
            RECT 3.595 2.635 3.765 3.315 ;
            RECT 3.595 2.635 6.065 2.805 ;
            RECT 3.595 3.070 3.765 3.400 ;
            RECT 3.825 0.515 3.995 1.205 ;
            RECT 4.055 3.660 4.225 3.825 ;
            RECT 4.225 3.820 4.285 3.825 ;
            RECT 4.285 0.515 4.455 1.205 ;
            RECT 4.515 3.070 4.685 3.400 ;
            RECT 4.745 0.515 4.915 1.205 ;
            RECT 4.745 1.020 4.915 1.615 ;
            RECT 4.975 3.660 5.145 3.825 ;
            RECT 5.145 3.820 5.205 3.825 ;
            RECT 5.205 0.515 5.375 1.205 ;
            RECT 5.205 3.995 5.375 4.420 ;
            RECT 5.205 4.250 6.755 4.420 ;
            RECT 5.435 3.070 5.605 3.400 ;
            RECT 5.665 0.515 5.835 1.205 ;
            RECT 5.665 1.020 5.835 2.040 ;
            RECT 5.895 2.635 6.065 3.825 ;
            RECT 6.125 0.515 6.295 1.205 ;
            RECT 6.355 3.070 6.525 3.400 ;
            RECT 6.355 3.230 6.755 3.400 ;
            RECT 6.585 0.515 6.755 1.205 ;
            RECT 6.585 1.020 6.755 1.615 ;
            RECT 6.585 3.230 6.755 4.420 ;
        LAYER met1 ;
            RECT 0.315 0.990 0.605 1.220 ;
            RECT 0.315 4.475 0.605 4.705 ;
            RECT 0.390 0.610 0.530 2.195 ;
            RECT 0.390 0.610 3.980 0.750 ;
            RECT 0.390 2.055 1.220 2.195 ;
            RECT 0.390 4.520 0.530 4.830 ;
            RECT 0.390 4.690 2.025 4.830 ;
            RECT 1.005 2.010 1.295 2.240 ;
            RECT 1.005 4.220 1.295 4.450 ;
            RECT 1.080 2.960 1.220 4.405 ;
            RECT 1.810 3.285 2.100 3.515 ;
            RECT 1.885 3.330 2.025 4.830 ;
            RECT 2.385 0.990 2.675 1.220 ;
            RECT 2.460 1.035 2.600 2.480 ;
            RECT 2.615 3.200 2.905 3.430 ;
            RECT 2.615 4.475 2.905 4.705 ;
            RECT 2.690 3.245 2.830 4.660 ;
            RECT 2.845 0.990 3.135 1.220 ;
            RECT 2.920 1.035 3.060 1.600 ;
            RECT 2.920 1.460 6.740 1.600 ;
            RECT 3.075 3.200 3.365 3.430 ;
            RECT 3.150 3.245 4.670 3.385 ;
            RECT 3.305 0.990 3.595 1.220 ;
            RECT 3.380 1.035 5.360 1.175 ;
            RECT 3.765 0.565 4.055 0.795 ;
            RECT 4.225 0.565 4.515 0.795 ;
            RECT 4.225 3.795 4.515 4.025 ;
            RECT 4.300 0.610 6.280 0.750 ;
            RECT 4.300 3.840 5.590 3.980 ;
            RECT 4.455 3.200 4.745 3.430 ;
            RECT 5.145 0.990 5.435 1.220 ;
            RECT 5.375 3.200 5.665 3.430 ;
            RECT 5.450 3.245 5.590 3.980 ;
            RECT 6.065 0.565 6.355 0.795 ;
            RECT 6.525 1.415 6.815 1.645 ;
    END
END olrow_pfal__pxor3_1
END LIBRARY

