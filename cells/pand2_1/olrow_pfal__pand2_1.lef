VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__pand2_1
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
                RECT 1.985 3.825 2.615 3.995 ;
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
    PIN B_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.825 3.825 3.995 4.335 ;
        END
    END B_H
    PIN B_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.285 3.485 4.455 3.995 ;
        END
    END B_L
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 4.600 0.240 ;
        END
    END VGND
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
            RECT 1.755 4.235 1.925 4.925 ;
            RECT 1.870 2.635 2.040 3.485 ;
            RECT 1.870 2.635 2.615 2.805 ;
            RECT 1.985 0.515 2.155 1.205 ;
            RECT 1.985 1.020 2.155 2.210 ;
            RECT 2.215 3.660 2.385 3.825 ;
            RECT 2.445 1.445 2.615 2.805 ;
            RECT 2.445 1.445 3.535 1.615 ;
            RECT 2.675 3.070 2.845 3.400 ;
            RECT 2.675 3.230 3.305 3.400 ;
            RECT 2.905 0.515 3.075 1.205 ;
            RECT 3.135 3.660 3.305 3.825 ;
            RECT 3.365 0.515 3.535 1.205 ;
            RECT 3.365 1.020 3.535 1.615 ;
            RECT 3.595 3.070 3.765 3.400 ;
            RECT 3.595 3.230 4.455 3.400 ;
            RECT 3.825 0.515 3.995 1.205 ;
            RECT 4.285 3.230 4.455 3.485 ;
        LAYER met1 ;
            RECT 0.275 2.960 0.415 4.405 ;
            RECT 0.275 4.265 1.220 4.405 ;
            RECT 0.315 0.990 0.605 1.220 ;
            RECT 0.315 2.010 0.605 2.240 ;
            RECT 0.390 1.035 0.530 2.195 ;
            RECT 0.660 3.625 0.950 3.855 ;
            RECT 0.735 3.670 2.025 3.810 ;
            RECT 1.005 4.220 1.295 4.450 ;
            RECT 1.235 1.415 1.525 1.645 ;
            RECT 1.310 1.460 2.600 1.600 ;
            RECT 1.695 4.220 1.985 4.450 ;
            RECT 1.770 3.670 1.910 4.405 ;
            RECT 1.790 3.515 1.930 3.670 ;
            RECT 1.810 3.285 2.100 3.515 ;
            RECT 1.810 3.515 2.025 3.670 ;
            RECT 1.885 3.330 2.025 3.810 ;
            RECT 2.385 1.415 2.675 1.645 ;
            RECT 2.845 0.565 3.135 0.795 ;
            RECT 2.920 0.610 3.060 2.480 ;
            RECT 2.920 0.610 3.980 0.750 ;
            RECT 3.075 3.200 3.365 3.430 ;
            RECT 3.150 3.245 3.290 3.980 ;
            RECT 3.150 3.840 3.980 3.980 ;
            RECT 3.765 0.565 4.055 0.795 ;
            RECT 3.765 3.795 4.055 4.025 ;
    END
END olrow_pfal__pand2_1
END LIBRARY

