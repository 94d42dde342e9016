VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__pbuf_4
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 11.960 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN A_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 7.965 3.825 8.595 3.995 ;
        END
    END A_H
    PIN A_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 7.045 3.825 7.675 3.995 ;
        END
    END A_L
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 11.960 0.240 ;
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
                RECT 0.000 2.480 11.960 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 11.960 5.680 ;
        END
    END VPWR
    PIN Y_H
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.365 1.445 3.995 1.615 ;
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
            RECT 0.000 -0.170 11.960 0.170 ;
            RECT 0.000 5.270 11.960 5.610 ;
            RECT 0.375 0.000 0.545 0.765 ;
            RECT 0.375 0.515 0.545 1.205 ;
            RECT 0.375 4.235 0.545 4.925 ;
            RECT 0.605 1.615 0.775 1.780 ;
            RECT 0.605 1.615 2.155 1.700 ;
            RECT 0.720 3.295 0.890 3.985 ;
            RECT 0.720 3.315 1.580 3.485 ;
            RECT 0.775 1.530 2.155 1.615 ;
            RECT 0.835 0.515 1.005 1.205 ;
            RECT 1.065 2.040 1.235 2.370 ;
            RECT 1.065 2.040 2.155 2.210 ;
            RECT 1.065 4.235 1.235 4.925 ;
            RECT 1.235 2.040 1.410 2.370 ;
            RECT 1.295 0.000 1.465 0.765 ;
            RECT 1.295 0.515 1.465 1.205 ;
            RECT 1.410 2.040 1.580 2.890 ;
            RECT 1.410 2.705 1.580 3.395 ;
            RECT 1.410 2.720 2.960 2.890 ;
            RECT 1.410 3.145 1.580 3.485 ;
            RECT 1.525 1.450 1.695 1.780 ;
            RECT 1.755 0.515 1.925 1.205 ;
            RECT 1.755 4.235 1.925 4.925 ;
            RECT 1.985 1.530 2.155 2.210 ;
            RECT 1.985 2.040 2.155 2.370 ;
            RECT 2.100 2.720 2.270 3.485 ;
            RECT 2.100 3.295 2.270 3.985 ;
            RECT 2.215 0.000 2.385 0.765 ;
            RECT 2.215 0.515 2.385 1.205 ;
            RECT 2.445 1.450 2.615 1.780 ;
            RECT 2.445 1.530 2.615 2.210 ;
            RECT 2.445 1.530 3.365 1.615 ;
            RECT 2.445 1.615 3.535 1.700 ;
            RECT 2.445 2.040 3.995 2.210 ;
            RECT 2.445 4.235 2.615 4.925 ;
            RECT 2.445 4.250 2.730 4.420 ;
            RECT 2.560 3.740 2.730 4.420 ;
            RECT 2.560 3.740 3.650 3.910 ;
            RECT 2.675 0.515 2.845 1.205 ;
            RECT 2.790 2.705 2.960 3.395 ;
            RECT 2.905 2.040 3.075 2.370 ;
            RECT 3.135 0.000 3.305 0.765 ;
            RECT 3.135 0.515 3.305 1.205 ;
            RECT 3.135 4.235 3.305 4.925 ;
            RECT 3.365 1.615 3.535 1.780 ;
            RECT 3.480 2.040 3.650 3.485 ;
            RECT 3.480 3.295 3.650 3.985 ;
            RECT 3.595 0.515 3.765 1.205 ;
            RECT 3.650 2.040 3.825 2.370 ;
            RECT 3.650 2.125 3.825 2.890 ;
            RECT 3.825 2.040 3.995 2.370 ;
            RECT 3.825 2.125 3.995 2.890 ;
            RECT 3.825 2.720 4.340 2.890 ;
            RECT 3.825 4.235 3.995 4.925 ;
            RECT 3.825 4.250 4.110 4.420 ;
            RECT 3.940 3.740 4.110 4.420 ;
            RECT 3.995 2.705 4.170 2.890 ;
            RECT 4.055 0.000 4.225 0.765 ;
            RECT 4.055 0.515 4.225 1.205 ;
            RECT 4.170 2.705 4.340 3.395 ;
            RECT 4.170 3.145 4.340 3.485 ;
            RECT 4.170 3.315 5.030 3.485 ;
            RECT 4.515 4.235 4.685 4.925 ;
            RECT 4.860 3.145 5.030 3.485 ;
            RECT 4.860 3.145 5.720 3.315 ;
            RECT 4.860 3.295 5.030 3.985 ;
            RECT 5.205 4.235 5.375 4.925 ;
            RECT 5.550 1.020 5.720 2.890 ;
            RECT 5.550 2.705 5.720 3.395 ;
            RECT 5.895 4.235 6.065 4.925 ;
            RECT 6.125 0.515 6.295 1.205 ;
            RECT 6.125 1.020 6.295 2.635 ;
            RECT 6.125 1.445 9.975 1.615 ;
            RECT 6.355 3.230 6.525 3.910 ;
            RECT 6.355 3.230 6.985 3.400 ;
            RECT 6.355 3.660 6.525 3.990 ;
            RECT 6.355 3.740 7.445 3.825 ;
            RECT 6.355 3.825 7.045 3.910 ;
            RECT 6.585 0.515 6.755 1.205 ;
            RECT 6.815 3.070 6.985 3.400 ;
            RECT 6.815 3.145 7.905 3.315 ;
            RECT 7.045 0.515 7.215 1.205 ;
            RECT 7.045 1.020 7.215 1.615 ;
            RECT 7.275 3.660 7.445 3.825 ;
            RECT 7.505 0.515 7.675 1.205 ;
            RECT 7.735 3.070 7.905 3.400 ;
            RECT 7.965 0.515 8.135 1.205 ;
            RECT 7.965 1.020 8.135 1.615 ;
            RECT 8.195 3.230 8.365 3.825 ;
            RECT 8.195 3.230 8.825 3.400 ;
            RECT 8.195 3.740 9.285 3.825 ;
            RECT 8.425 0.515 8.595 1.205 ;
            RECT 8.595 3.825 9.285 3.910 ;
            RECT 8.655 3.070 8.825 3.400 ;
            RECT 8.655 3.145 9.745 3.315 ;
            RECT 8.885 0.515 9.055 1.205 ;
            RECT 8.885 1.020 9.055 1.615 ;
            RECT 9.115 3.660 9.285 3.990 ;
            RECT 9.345 0.515 9.515 1.205 ;
            RECT 9.575 3.070 9.745 3.400 ;
            RECT 9.805 0.515 9.975 1.205 ;
            RECT 9.805 1.020 9.975 1.615 ;
        LAYER met1 ;
            RECT 0.315 4.220 0.605 4.450 ;
            RECT 0.390 2.960 0.530 4.405 ;
            RECT 0.390 4.265 6.050 4.405 ;
            RECT 0.775 0.565 1.065 0.795 ;
            RECT 0.850 0.610 1.910 0.750 ;
            RECT 1.005 4.645 1.295 4.875 ;
            RECT 1.080 4.690 2.600 4.830 ;
            RECT 1.695 0.565 1.985 0.795 ;
            RECT 1.695 4.220 1.985 4.450 ;
            RECT 1.770 0.610 1.910 1.685 ;
            RECT 1.770 1.545 2.600 1.685 ;
            RECT 1.925 2.010 2.215 2.240 ;
            RECT 2.000 2.055 3.060 2.195 ;
            RECT 2.040 3.710 2.330 3.940 ;
            RECT 2.115 3.755 4.095 3.895 ;
            RECT 2.385 1.500 2.675 1.730 ;
            RECT 2.385 4.645 2.675 4.875 ;
            RECT 2.615 0.565 2.905 0.795 ;
            RECT 2.690 0.610 7.660 0.750 ;
            RECT 2.905 0.610 2.920 0.795 ;
            RECT 2.920 0.610 3.060 2.195 ;
            RECT 3.075 4.220 3.365 4.450 ;
            RECT 3.535 0.565 3.825 0.795 ;
            RECT 3.765 4.645 4.055 4.875 ;
            RECT 3.840 4.690 5.360 4.830 ;
            RECT 3.880 3.710 4.170 3.940 ;
            RECT 4.455 4.220 4.745 4.450 ;
            RECT 5.145 4.645 5.435 4.875 ;
            RECT 5.490 0.990 5.780 1.220 ;
            RECT 5.565 1.035 9.500 1.175 ;
            RECT 5.835 4.220 6.125 4.450 ;
            RECT 6.065 2.435 6.355 2.480 ;
            RECT 6.525 0.565 6.815 0.795 ;
            RECT 7.445 0.565 7.735 0.795 ;
            RECT 8.365 0.990 8.655 1.220 ;
            RECT 9.285 0.990 9.575 1.220 ;
    END
END olrow_pfal__pbuf_4
END LIBRARY

