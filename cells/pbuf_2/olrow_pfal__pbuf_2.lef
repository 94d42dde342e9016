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
                RECT 4.285 3.825 4.915 3.995 ;
        END
    END A_H
    PIN A_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.905 1.445 3.535 1.615 ;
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
                RECT 1.065 1.445 1.695 1.615 ;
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
            RECT 0.375 4.235 0.545 4.925 ;
            RECT 0.605 1.615 0.775 2.210 ;
            RECT 0.605 2.040 1.235 2.210 ;
            RECT 0.720 3.655 0.890 3.985 ;
            RECT 0.720 3.655 1.810 3.825 ;
            RECT 0.835 0.515 1.005 1.205 ;
            RECT 1.065 2.040 1.235 2.370 ;
            RECT 1.065 2.125 1.235 3.825 ;
            RECT 1.065 3.145 1.580 3.315 ;
            RECT 1.065 4.235 1.235 4.925 ;
            RECT 1.235 3.065 1.410 3.395 ;
            RECT 1.295 0.000 1.465 0.765 ;
            RECT 1.295 0.515 1.465 1.205 ;
            RECT 1.410 3.065 1.580 3.395 ;
            RECT 1.525 1.615 1.695 2.210 ;
            RECT 1.525 2.040 2.155 2.210 ;
            RECT 1.755 0.515 1.925 1.205 ;
            RECT 1.755 4.235 1.925 4.925 ;
            RECT 1.985 2.040 2.155 2.370 ;
            RECT 1.985 2.125 2.155 3.315 ;
            RECT 1.985 3.145 2.960 3.315 ;
            RECT 2.100 3.145 2.270 3.825 ;
            RECT 2.100 3.655 2.270 3.985 ;
            RECT 2.215 0.000 2.385 0.765 ;
            RECT 2.215 0.515 2.385 1.205 ;
            RECT 2.445 4.235 2.615 4.925 ;
            RECT 2.790 3.065 2.960 3.395 ;
            RECT 2.905 0.515 3.075 1.205 ;
            RECT 3.135 1.615 3.305 1.780 ;
            RECT 3.135 4.235 3.305 4.925 ;
            RECT 3.305 1.615 3.365 1.780 ;
            RECT 3.365 0.515 3.535 1.205 ;
            RECT 3.365 1.615 3.535 3.910 ;
            RECT 3.365 3.740 3.765 3.910 ;
            RECT 3.535 3.660 3.595 3.910 ;
            RECT 3.595 3.660 3.765 3.990 ;
            RECT 3.825 0.515 3.995 1.205 ;
            RECT 4.055 3.070 4.225 3.400 ;
            RECT 4.055 3.230 4.225 3.910 ;
            RECT 4.055 3.740 4.685 3.825 ;
            RECT 4.055 3.825 4.285 3.910 ;
            RECT 4.225 3.780 4.285 3.950 ;
            RECT 4.285 0.515 4.455 1.205 ;
            RECT 4.285 1.020 4.455 1.615 ;
            RECT 4.285 1.445 4.685 1.615 ;
            RECT 4.515 1.445 4.685 3.400 ;
            RECT 4.515 3.660 4.685 3.825 ;
            RECT 4.745 0.515 4.915 1.205 ;
        LAYER met1 ;
            RECT 0.315 4.220 0.605 4.450 ;
            RECT 0.390 2.960 0.530 4.830 ;
            RECT 0.390 4.690 3.290 4.830 ;
            RECT 0.775 0.990 1.065 1.220 ;
            RECT 0.850 1.035 0.990 1.600 ;
            RECT 0.850 1.460 1.220 1.600 ;
            RECT 0.990 1.415 1.005 1.600 ;
            RECT 1.005 1.415 1.295 1.645 ;
            RECT 1.005 2.010 1.295 2.240 ;
            RECT 1.005 4.220 1.295 4.450 ;
            RECT 1.080 2.055 1.910 2.195 ;
            RECT 1.080 3.245 1.220 4.405 ;
            RECT 1.080 3.245 4.670 3.385 ;
            RECT 1.580 3.625 1.870 3.855 ;
            RECT 1.655 3.670 1.795 4.405 ;
            RECT 1.655 4.265 2.600 4.405 ;
            RECT 1.695 0.990 1.985 1.220 ;
            RECT 1.695 4.645 1.985 4.875 ;
            RECT 1.770 1.035 1.910 2.195 ;
            RECT 1.770 1.035 3.520 1.175 ;
            RECT 2.040 3.200 2.330 3.430 ;
            RECT 2.385 4.220 2.675 4.450 ;
            RECT 2.845 0.565 3.135 0.795 ;
            RECT 2.920 0.610 4.900 0.750 ;
            RECT 3.075 4.645 3.365 4.875 ;
            RECT 3.305 0.990 3.595 1.220 ;
            RECT 3.765 0.565 4.055 0.795 ;
            RECT 3.840 0.610 3.980 2.480 ;
            RECT 4.455 3.200 4.745 3.430 ;
            RECT 4.685 0.565 4.975 0.795 ;
    END
END olrow_pfal__pbuf_2
END LIBRARY

