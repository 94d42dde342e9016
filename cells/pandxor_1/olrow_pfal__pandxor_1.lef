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
    SIZE 11.040 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN A_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 5.665 3.825 6.295 3.995 ;
        END
    END A_H
    PIN A_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 7.505 3.825 8.135 3.995 ;
        END
    END A_L
    PIN B_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.905 3.485 3.535 3.655 ;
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
                RECT 8.425 3.825 8.595 4.675 ;
        END
    END C_H
    PIN C_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 6.585 3.825 7.215 3.995 ;
        END
    END C_L
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 11.040 0.240 ;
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
                RECT 0.000 2.480 11.040 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 11.040 5.680 ;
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
            RECT 0.000 -0.170 11.040 0.170 ;
            RECT 0.000 5.270 11.040 5.610 ;
            RECT 0.260 2.720 0.430 4.420 ;
            RECT 0.260 2.720 1.580 2.890 ;
            RECT 0.260 4.250 0.545 4.420 ;
            RECT 0.260 4.420 0.545 4.505 ;
            RECT 0.375 0.515 0.545 1.205 ;
            RECT 0.375 4.235 0.545 4.505 ;
            RECT 0.375 4.675 0.545 4.925 ;
            RECT 0.605 1.615 0.775 1.780 ;
            RECT 0.720 3.295 0.890 3.985 ;
            RECT 0.720 3.655 2.040 3.825 ;
            RECT 0.775 1.445 2.040 1.615 ;
            RECT 0.835 0.000 1.005 0.765 ;
            RECT 0.835 0.515 1.005 1.205 ;
            RECT 1.065 2.040 1.235 2.890 ;
            RECT 1.065 4.235 1.235 4.925 ;
            RECT 1.235 2.705 1.410 2.890 ;
            RECT 1.295 0.515 1.465 1.205 ;
            RECT 1.295 1.020 1.465 1.615 ;
            RECT 1.410 2.705 1.580 3.395 ;
            RECT 1.755 3.655 1.925 4.420 ;
            RECT 1.755 4.235 1.925 4.925 ;
            RECT 1.870 1.445 2.040 3.825 ;
            RECT 1.870 1.870 6.295 2.040 ;
            RECT 2.445 2.635 2.615 4.420 ;
            RECT 2.445 2.635 6.525 2.805 ;
            RECT 2.445 4.250 7.675 4.420 ;
            RECT 3.365 3.230 3.535 3.485 ;
            RECT 3.365 3.230 4.685 3.400 ;
            RECT 3.825 0.515 3.995 1.205 ;
            RECT 3.825 1.020 3.995 1.615 ;
            RECT 3.825 1.445 5.835 1.615 ;
            RECT 4.055 3.660 4.225 3.825 ;
            RECT 4.055 3.740 5.145 3.825 ;
            RECT 4.285 0.515 4.455 1.205 ;
            RECT 4.455 3.825 5.145 3.910 ;
            RECT 4.515 3.070 4.685 3.400 ;
            RECT 4.515 3.145 5.605 3.315 ;
            RECT 4.745 0.515 4.915 1.205 ;
            RECT 4.975 3.660 5.145 3.990 ;
            RECT 5.205 0.515 5.375 1.205 ;
            RECT 5.435 3.070 5.605 3.400 ;
            RECT 5.665 0.515 5.835 1.205 ;
            RECT 5.665 1.020 5.835 1.615 ;
            RECT 5.895 3.230 6.065 3.825 ;
            RECT 6.125 0.515 6.295 1.205 ;
            RECT 6.125 1.020 6.295 2.040 ;
            RECT 6.355 2.635 6.525 3.315 ;
            RECT 6.355 3.070 6.525 3.400 ;
            RECT 6.585 0.515 6.755 1.205 ;
            RECT 6.585 1.020 6.755 1.615 ;
            RECT 6.815 3.660 6.985 3.825 ;
            RECT 7.045 0.515 7.215 1.205 ;
            RECT 7.045 1.020 7.215 2.635 ;
            RECT 7.275 3.070 7.445 3.400 ;
            RECT 7.275 3.145 7.905 3.315 ;
            RECT 7.505 0.515 7.675 1.205 ;
            RECT 7.505 3.995 7.675 4.420 ;
            RECT 7.675 3.820 7.735 3.825 ;
            RECT 7.735 2.635 7.905 3.315 ;
            RECT 7.735 2.635 8.825 2.805 ;
            RECT 7.735 3.660 7.905 3.825 ;
            RECT 7.965 0.515 8.135 1.205 ;
            RECT 7.965 1.020 8.135 2.040 ;
            RECT 8.195 3.070 8.365 3.400 ;
            RECT 8.425 0.515 8.595 1.205 ;
            RECT 8.595 3.825 8.825 3.995 ;
            RECT 8.655 2.635 8.825 3.995 ;
        LAYER met1 ;
            RECT 0.315 0.905 0.605 1.135 ;
            RECT 0.390 0.950 1.220 1.090 ;
            RECT 1.005 2.010 1.295 2.240 ;
            RECT 1.005 4.220 1.295 4.450 ;
            RECT 1.080 0.950 1.220 2.195 ;
            RECT 1.080 1.885 8.120 2.025 ;
            RECT 1.080 2.960 1.220 4.405 ;
            RECT 4.225 0.990 4.515 1.220 ;
            RECT 4.300 1.035 4.440 1.600 ;
            RECT 4.300 1.460 6.740 1.600 ;
            RECT 4.685 0.565 4.975 0.795 ;
            RECT 4.760 0.610 8.580 0.750 ;
            RECT 5.145 0.990 5.435 1.220 ;
            RECT 5.220 1.035 7.660 1.175 ;
            RECT 5.835 3.200 6.125 3.430 ;
            RECT 5.910 3.245 8.350 3.385 ;
            RECT 6.525 1.415 6.815 1.645 ;
            RECT 6.985 2.435 7.275 2.480 ;
            RECT 7.445 0.990 7.735 1.220 ;
            RECT 7.905 1.840 8.195 2.070 ;
            RECT 8.135 3.200 8.425 3.430 ;
            RECT 8.365 0.565 8.655 0.795 ;
    END
END olrow_pfal__pandxor_1
END LIBRARY

