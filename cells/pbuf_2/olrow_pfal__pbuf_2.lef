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
    SIZE 8.280 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN A_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 5.205 3.825 5.835 3.995 ;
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
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 8.280 0.240 ;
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
                RECT 0.000 2.480 8.280 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 8.280 5.680 ;
        END
    END VPWR
    PIN Y_H
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.445 1.445 3.075 1.615 ;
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
            RECT 0.000 -0.170 8.280 0.170 ;
            RECT 0.000 5.270 8.280 5.610 ;
            RECT 0.375 0.000 0.545 0.765 ;
            RECT 0.375 0.515 0.545 1.205 ;
            RECT 0.375 4.235 0.545 4.925 ;
            RECT 0.605 1.615 0.775 1.780 ;
            RECT 0.605 1.615 1.235 1.700 ;
            RECT 0.720 3.295 0.890 3.985 ;
            RECT 0.720 3.315 1.580 3.485 ;
            RECT 0.775 1.530 1.235 1.615 ;
            RECT 0.835 0.515 1.005 1.205 ;
            RECT 1.065 1.530 1.235 2.890 ;
            RECT 1.065 2.720 1.580 2.890 ;
            RECT 1.065 4.235 1.235 4.925 ;
            RECT 1.235 2.705 1.410 2.890 ;
            RECT 1.295 0.000 1.465 0.765 ;
            RECT 1.295 0.515 1.465 1.205 ;
            RECT 1.410 2.705 1.580 3.395 ;
            RECT 1.410 3.145 1.580 4.080 ;
            RECT 1.525 1.450 1.695 1.780 ;
            RECT 1.525 1.530 2.445 1.615 ;
            RECT 1.525 1.615 2.845 1.700 ;
            RECT 1.755 0.515 1.925 1.205 ;
            RECT 1.755 4.235 1.925 4.925 ;
            RECT 1.985 1.530 2.155 2.210 ;
            RECT 1.985 2.040 2.155 2.370 ;
            RECT 2.100 3.295 2.270 3.985 ;
            RECT 2.100 3.315 2.960 3.485 ;
            RECT 2.215 0.000 2.385 0.765 ;
            RECT 2.215 0.515 2.385 1.205 ;
            RECT 2.445 4.235 2.615 4.925 ;
            RECT 2.675 0.595 2.845 1.445 ;
            RECT 2.675 1.615 2.845 2.890 ;
            RECT 2.675 2.720 2.960 2.890 ;
            RECT 2.790 2.705 2.960 3.395 ;
            RECT 2.790 3.145 2.960 3.485 ;
            RECT 3.075 1.445 5.835 1.615 ;
            RECT 3.135 4.235 3.305 4.925 ;
            RECT 3.135 4.250 3.765 4.420 ;
            RECT 4.285 0.515 4.455 1.205 ;
            RECT 4.515 3.230 4.685 3.825 ;
            RECT 4.515 3.230 5.145 3.400 ;
            RECT 4.745 0.515 4.915 1.205 ;
            RECT 4.975 3.070 5.145 3.400 ;
            RECT 5.205 0.515 5.375 1.205 ;
            RECT 5.435 3.230 5.605 3.825 ;
            RECT 5.435 3.230 6.065 3.400 ;
            RECT 5.665 0.515 5.835 1.205 ;
            RECT 5.665 1.020 5.835 1.615 ;
            RECT 5.895 3.070 6.065 3.400 ;
            RECT 6.125 0.515 6.295 1.205 ;
        LAYER met1 ;
            RECT 0.315 4.220 0.605 4.450 ;
            RECT 0.390 2.960 0.530 4.405 ;
            RECT 0.775 0.565 1.065 0.795 ;
            RECT 0.850 0.610 2.830 0.750 ;
            RECT 0.965 3.500 1.105 4.745 ;
            RECT 0.965 3.500 2.255 3.640 ;
            RECT 0.965 4.605 1.220 4.745 ;
            RECT 1.005 2.010 1.295 2.240 ;
            RECT 1.005 4.560 1.295 4.790 ;
            RECT 1.080 2.055 1.910 2.195 ;
            RECT 1.350 3.880 1.640 4.110 ;
            RECT 1.425 3.925 1.565 4.405 ;
            RECT 1.425 4.110 1.640 4.265 ;
            RECT 1.425 4.265 2.600 4.405 ;
            RECT 1.695 0.990 1.985 1.220 ;
            RECT 1.695 4.645 1.985 4.875 ;
            RECT 1.770 1.035 1.910 2.195 ;
            RECT 1.770 1.035 4.900 1.175 ;
            RECT 1.770 4.690 3.060 4.830 ;
            RECT 2.040 3.455 2.330 3.685 ;
            RECT 2.385 4.220 2.675 4.450 ;
            RECT 2.615 0.565 2.905 0.795 ;
            RECT 2.920 2.960 3.060 4.830 ;
            RECT 2.920 4.265 3.750 4.405 ;
            RECT 3.535 4.220 3.825 4.450 ;
            RECT 4.225 0.565 4.515 0.795 ;
            RECT 4.300 0.610 6.280 0.750 ;
            RECT 4.685 0.990 4.975 1.220 ;
            RECT 5.145 0.565 5.435 0.795 ;
            RECT 5.220 0.610 5.360 2.480 ;
            RECT 6.065 0.565 6.355 0.795 ;
    END
END olrow_pfal__pbuf_2
END LIBRARY

