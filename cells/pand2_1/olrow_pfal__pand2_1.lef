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
    SIZE 7.360 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN A_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.365 3.825 3.995 3.995 ;
        END
    END A_H
    PIN A_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.285 3.825 4.915 3.995 ;
        END
    END A_L
    PIN B_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.445 3.485 3.075 3.655 ;
        END
    END B_H
    PIN B_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 5.205 3.825 5.375 4.675 ;
        END
    END B_L
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 7.360 0.240 ;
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
            RECT 0.775 1.445 3.995 1.615 ;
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
            RECT 2.905 3.230 3.075 3.485 ;
            RECT 2.905 3.230 4.225 3.400 ;
            RECT 3.365 0.515 3.535 1.205 ;
            RECT 3.595 3.660 3.765 3.825 ;
            RECT 4.055 3.070 4.225 3.400 ;
            RECT 4.285 0.515 4.455 1.205 ;
            RECT 4.285 1.020 4.455 2.635 ;
            RECT 4.285 1.445 5.375 1.615 ;
            RECT 4.515 3.660 4.685 3.825 ;
            RECT 4.745 0.515 4.915 1.205 ;
            RECT 4.975 3.070 5.145 3.400 ;
            RECT 4.975 3.230 5.375 3.400 ;
            RECT 5.205 0.515 5.375 1.205 ;
            RECT 5.205 1.020 5.375 1.615 ;
            RECT 5.205 3.230 5.375 3.825 ;
        LAYER met1 ;
            RECT 0.315 0.905 0.605 1.135 ;
            RECT 0.390 0.950 3.520 1.090 ;
            RECT 1.005 2.010 1.295 2.240 ;
            RECT 1.005 4.220 1.295 4.450 ;
            RECT 1.080 0.950 1.220 2.195 ;
            RECT 1.080 2.960 1.220 4.405 ;
            RECT 3.305 0.905 3.595 1.135 ;
            RECT 3.765 1.415 4.055 1.645 ;
            RECT 3.840 1.035 3.980 1.600 ;
            RECT 3.840 1.035 4.900 1.175 ;
            RECT 4.225 2.435 4.515 2.480 ;
            RECT 4.685 0.990 4.975 1.220 ;
    END
END olrow_pfal__pand2_1
END LIBRARY

