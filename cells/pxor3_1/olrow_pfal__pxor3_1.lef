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
    SIZE 9.200 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN A_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.745 3.825 5.375 3.995 ;
        END
    END A_H
    PIN A_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 6.585 3.825 7.215 3.995 ;
        END
    END A_L
    PIN B_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.825 3.825 4.455 3.995 ;
        END
    END B_H
    PIN B_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 5.665 3.825 6.295 3.995 ;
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
                RECT 1.985 3.485 2.615 3.655 ;
        END
    END C_L
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 9.200 0.240 ;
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
            RECT 0.000 -0.170 9.200 0.170 ;
            RECT 0.000 5.270 9.200 5.610 ;
            RECT 0.260 2.720 0.430 4.420 ;
            RECT 0.260 2.720 1.580 2.890 ;
            RECT 0.260 4.250 0.545 4.420 ;
            RECT 0.260 4.420 0.545 4.505 ;
            RECT 0.375 0.515 0.545 1.205 ;
            RECT 0.375 4.235 0.545 4.505 ;
            RECT 0.375 4.675 0.545 4.925 ;
            RECT 0.605 1.615 0.775 1.780 ;
            RECT 0.720 3.295 0.890 3.985 ;
            RECT 0.720 3.740 1.695 3.910 ;
            RECT 0.775 1.445 3.075 1.615 ;
            RECT 0.835 0.000 1.005 0.765 ;
            RECT 0.835 0.515 1.005 1.205 ;
            RECT 1.065 2.040 1.235 2.890 ;
            RECT 1.065 4.235 1.235 4.925 ;
            RECT 1.235 2.705 1.410 2.890 ;
            RECT 1.295 0.515 1.465 1.205 ;
            RECT 1.295 1.020 1.465 1.615 ;
            RECT 1.410 2.705 1.580 3.395 ;
            RECT 1.525 3.740 1.695 4.420 ;
            RECT 1.525 4.250 7.905 4.420 ;
            RECT 1.695 4.235 1.755 4.420 ;
            RECT 1.755 4.235 1.925 4.925 ;
            RECT 2.445 0.510 3.075 0.680 ;
            RECT 2.445 3.230 2.615 3.485 ;
            RECT 2.445 3.230 3.765 3.400 ;
            RECT 2.905 0.510 3.075 0.765 ;
            RECT 2.905 0.515 3.075 1.205 ;
            RECT 3.135 3.660 3.305 3.825 ;
            RECT 3.365 0.515 3.535 1.205 ;
            RECT 3.365 1.020 3.535 2.635 ;
            RECT 3.595 3.070 3.765 3.400 ;
            RECT 3.825 0.515 3.995 1.205 ;
            RECT 3.825 1.020 3.995 2.040 ;
            RECT 4.055 3.230 4.225 3.825 ;
            RECT 4.285 0.515 4.455 1.205 ;
            RECT 4.285 1.020 4.455 1.615 ;
            RECT 4.285 1.445 6.295 1.615 ;
            RECT 4.515 2.210 4.685 3.315 ;
            RECT 4.515 2.210 6.985 2.380 ;
            RECT 4.515 3.070 4.685 3.400 ;
            RECT 4.745 0.515 4.915 1.205 ;
            RECT 4.975 2.635 5.145 3.825 ;
            RECT 4.975 2.635 6.525 2.805 ;
            RECT 5.205 0.515 5.375 1.205 ;
            RECT 5.435 3.070 5.605 3.400 ;
            RECT 5.665 0.515 5.835 1.205 ;
            RECT 5.895 3.230 6.065 3.825 ;
            RECT 6.125 0.515 6.295 1.205 ;
            RECT 6.125 1.020 6.295 1.615 ;
            RECT 6.355 2.635 6.525 3.315 ;
            RECT 6.355 3.070 6.525 3.400 ;
            RECT 6.585 0.515 6.755 1.205 ;
            RECT 6.815 2.210 6.985 3.825 ;
            RECT 7.045 0.515 7.215 1.205 ;
            RECT 7.275 3.070 7.445 3.400 ;
            RECT 7.505 0.515 7.675 1.205 ;
            RECT 7.505 1.020 8.365 1.190 ;
            RECT 7.735 1.445 7.905 4.420 ;
            RECT 8.195 1.020 8.365 2.040 ;
        LAYER met1 ;
            RECT 0.315 0.905 0.605 1.135 ;
            RECT 0.390 0.950 4.900 1.090 ;
            RECT 1.005 2.010 1.295 2.240 ;
            RECT 1.005 4.220 1.295 4.450 ;
            RECT 1.080 0.950 1.220 2.195 ;
            RECT 1.080 2.960 1.220 4.405 ;
            RECT 2.385 0.480 2.675 0.710 ;
            RECT 2.460 0.525 5.820 0.665 ;
            RECT 2.845 1.415 3.135 1.645 ;
            RECT 2.920 1.460 7.890 1.600 ;
            RECT 3.305 2.435 3.595 2.480 ;
            RECT 3.765 1.840 4.055 2.070 ;
            RECT 3.840 1.885 8.350 2.025 ;
            RECT 3.995 3.200 4.285 3.430 ;
            RECT 4.070 3.245 5.590 3.385 ;
            RECT 4.685 0.905 4.975 1.135 ;
            RECT 5.145 0.990 5.435 1.220 ;
            RECT 5.220 1.035 6.280 1.175 ;
            RECT 5.375 3.200 5.665 3.430 ;
            RECT 5.605 0.565 5.895 0.795 ;
            RECT 5.680 0.525 5.820 0.750 ;
            RECT 5.835 3.200 6.125 3.430 ;
            RECT 5.910 3.245 7.430 3.385 ;
            RECT 6.140 0.610 6.280 1.175 ;
            RECT 6.140 0.610 7.200 0.750 ;
            RECT 6.525 0.990 6.815 1.220 ;
            RECT 6.600 1.035 6.740 1.600 ;
            RECT 6.985 0.565 7.275 0.795 ;
            RECT 7.215 3.200 7.505 3.430 ;
            RECT 7.675 1.415 7.965 1.645 ;
            RECT 8.135 1.840 8.425 2.070 ;
    END
END olrow_pfal__pxor3_1
END LIBRARY

