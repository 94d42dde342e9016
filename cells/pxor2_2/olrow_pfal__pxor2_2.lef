VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__pxor2_2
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
                RECT 5.205 3.825 5.835 3.995 ;
        END
    END A_H
    PIN A_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.365 3.825 3.995 3.995 ;
        END
    END A_L
    PIN B_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.285 3.825 4.915 3.995 ;
        END
    END B_H
    PIN B_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 7.965 3.825 8.595 3.995 ;
        END
    END B_L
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
                RECT 0.145 1.445 0.775 1.615 ;
        END
    END Y_H
    PIN Y_L
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.145 3.485 0.775 3.655 ;
        END
    END Y_L
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 11.040 0.170 ;
            RECT 0.000 5.270 11.040 5.610 ;
            RECT 0.375 0.000 0.545 0.765 ;
            RECT 0.375 0.515 0.545 1.205 ;
            RECT 0.375 4.235 0.545 4.925 ;
            RECT 0.605 1.615 0.775 1.780 ;
            RECT 0.605 1.615 1.235 1.700 ;
            RECT 0.720 3.295 0.890 3.485 ;
            RECT 0.720 3.315 1.580 3.485 ;
            RECT 0.720 3.655 0.890 3.985 ;
            RECT 0.775 1.530 1.235 1.615 ;
            RECT 0.775 3.485 0.890 3.655 ;
            RECT 0.835 0.515 1.005 1.205 ;
            RECT 1.065 1.530 1.235 2.210 ;
            RECT 1.065 2.040 1.235 2.370 ;
            RECT 1.065 4.235 1.235 4.925 ;
            RECT 1.065 4.250 1.350 4.420 ;
            RECT 1.180 3.740 1.350 4.420 ;
            RECT 1.180 3.740 2.270 3.910 ;
            RECT 1.295 0.000 1.465 0.765 ;
            RECT 1.295 0.515 1.465 1.205 ;
            RECT 1.410 2.705 1.580 3.395 ;
            RECT 1.410 2.720 2.155 2.890 ;
            RECT 1.410 3.145 1.580 3.485 ;
            RECT 1.525 1.450 1.695 1.780 ;
            RECT 1.525 1.530 2.385 1.700 ;
            RECT 1.755 0.515 1.925 1.205 ;
            RECT 1.755 4.235 1.925 4.925 ;
            RECT 1.985 1.530 2.155 2.890 ;
            RECT 2.100 3.295 2.270 3.985 ;
            RECT 2.100 3.315 2.960 3.485 ;
            RECT 2.215 0.000 2.385 0.765 ;
            RECT 2.215 0.515 2.385 1.205 ;
            RECT 2.445 4.235 2.615 4.925 ;
            RECT 2.445 4.250 2.730 4.420 ;
            RECT 2.560 3.825 2.730 4.420 ;
            RECT 2.790 2.040 2.960 2.890 ;
            RECT 2.790 2.040 3.995 2.210 ;
            RECT 2.790 2.705 2.960 3.395 ;
            RECT 2.790 3.145 2.960 3.485 ;
            RECT 3.135 4.235 3.305 4.925 ;
            RECT 3.250 2.635 3.420 3.485 ;
            RECT 3.250 2.635 4.455 2.805 ;
            RECT 3.365 0.515 3.535 1.205 ;
            RECT 3.595 3.660 3.765 3.825 ;
            RECT 3.765 3.660 3.825 3.825 ;
            RECT 3.825 0.515 3.995 1.205 ;
            RECT 3.825 1.020 3.995 2.210 ;
            RECT 3.825 3.230 3.995 3.825 ;
            RECT 3.825 3.230 4.225 3.400 ;
            RECT 3.825 3.995 3.995 4.420 ;
            RECT 3.825 4.250 9.515 4.420 ;
            RECT 4.055 3.070 4.225 3.400 ;
            RECT 4.285 0.515 4.455 1.205 ;
            RECT 4.285 1.530 4.455 2.805 ;
            RECT 4.515 3.660 4.685 3.825 ;
            RECT 4.685 3.660 4.745 3.825 ;
            RECT 4.745 0.515 4.915 1.205 ;
            RECT 4.745 1.020 4.915 2.635 ;
            RECT 4.745 3.230 4.915 3.825 ;
            RECT 4.745 3.230 5.145 3.400 ;
            RECT 4.975 3.070 5.145 3.400 ;
            RECT 5.205 0.515 5.375 1.205 ;
            RECT 5.435 3.660 5.605 3.825 ;
            RECT 5.605 3.660 5.665 3.825 ;
            RECT 5.665 0.515 5.835 1.205 ;
            RECT 5.665 1.020 5.835 1.700 ;
            RECT 5.665 1.445 9.745 1.615 ;
            RECT 5.665 3.230 5.835 3.825 ;
            RECT 5.665 3.230 6.065 3.400 ;
            RECT 5.665 3.740 7.675 3.825 ;
            RECT 5.835 3.825 7.675 3.910 ;
            RECT 5.895 3.070 6.065 3.400 ;
            RECT 6.125 0.515 6.295 1.205 ;
            RECT 7.275 0.515 7.445 1.205 ;
            RECT 7.505 3.230 7.675 3.910 ;
            RECT 7.505 3.230 8.135 3.400 ;
            RECT 7.505 3.660 7.675 3.990 ;
            RECT 7.735 0.515 7.905 1.205 ;
            RECT 7.965 3.070 8.135 3.400 ;
            RECT 8.195 0.515 8.365 1.205 ;
            RECT 8.425 3.230 8.595 3.825 ;
            RECT 8.425 3.230 9.055 3.400 ;
            RECT 8.655 0.515 8.825 1.205 ;
            RECT 8.885 3.070 9.055 3.400 ;
            RECT 9.115 0.515 9.285 1.205 ;
            RECT 9.345 3.230 9.515 4.420 ;
            RECT 9.345 3.230 9.975 3.400 ;
            RECT 9.575 0.515 9.745 1.205 ;
            RECT 9.575 1.020 9.745 1.615 ;
            RECT 9.805 3.070 9.975 3.400 ;
            RECT 10.035 0.515 10.205 1.205 ;
        LAYER met1 ;
            RECT 0.315 4.220 0.605 4.450 ;
            RECT 0.390 4.265 1.910 4.405 ;
            RECT 0.775 0.565 1.065 0.795 ;
            RECT 0.850 0.610 2.370 0.750 ;
            RECT 1.005 2.010 1.295 2.240 ;
            RECT 1.080 2.055 2.945 2.195 ;
            RECT 1.080 2.960 1.220 4.405 ;
            RECT 1.695 0.990 1.985 1.220 ;
            RECT 1.695 4.220 1.985 4.450 ;
            RECT 1.770 1.035 1.910 2.195 ;
            RECT 1.770 4.265 1.910 4.490 ;
            RECT 1.770 4.350 3.290 4.490 ;
            RECT 2.155 1.500 2.445 1.730 ;
            RECT 2.230 0.610 2.370 1.685 ;
            RECT 2.230 1.545 5.820 1.685 ;
            RECT 2.500 3.795 2.790 4.025 ;
            RECT 2.575 3.330 2.715 3.980 ;
            RECT 2.575 3.330 3.405 3.470 ;
            RECT 2.730 2.010 3.020 2.240 ;
            RECT 3.075 4.305 3.365 4.535 ;
            RECT 3.190 3.285 3.480 3.515 ;
            RECT 3.305 0.990 3.595 1.220 ;
            RECT 3.380 1.035 6.280 1.175 ;
            RECT 3.765 0.565 4.055 0.795 ;
            RECT 3.840 0.610 7.890 0.750 ;
            RECT 4.225 0.990 4.515 1.220 ;
            RECT 4.225 1.500 4.515 1.730 ;
            RECT 4.685 2.435 4.975 2.480 ;
            RECT 5.145 0.990 5.435 1.220 ;
            RECT 5.605 1.500 5.895 1.730 ;
            RECT 6.065 0.990 6.355 1.220 ;
            RECT 7.215 0.990 7.505 1.220 ;
            RECT 7.290 1.035 8.350 1.175 ;
            RECT 7.675 0.565 7.965 0.795 ;
            RECT 8.135 0.990 8.425 1.220 ;
            RECT 8.210 0.610 8.350 1.175 ;
            RECT 8.210 0.610 10.190 0.750 ;
            RECT 8.595 0.990 8.885 1.220 ;
            RECT 8.670 1.035 8.810 2.480 ;
            RECT 9.055 0.565 9.345 0.795 ;
            RECT 9.975 0.565 10.265 0.795 ;
    END
END olrow_pfal__pxor2_2
END LIBRARY

