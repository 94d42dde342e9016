VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__pperes_1
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 26.220 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN A_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.905 3.825 3.075 4.335 ;
                RECT 11.185 3.825 11.815 3.995 ;
                RECT 21.305 3.825 21.935 3.995 ;
        END
    END A_H
    PIN A_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.985 3.825 2.615 3.995 ;
                RECT 9.345 3.825 9.975 3.995 ;
                RECT 23.145 3.825 23.775 3.995 ;
        END
    END A_L
    PIN B_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 10.265 3.825 10.435 4.335 ;
                RECT 20.385 3.825 20.555 4.335 ;
        END
    END B_H
    PIN B_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 10.725 3.485 10.895 3.995 ;
                RECT 19.465 3.825 20.095 3.995 ;
        END
    END B_L
    PIN C_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 22.225 3.825 22.395 4.335 ;
        END
    END C_H
    PIN C_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 22.685 3.485 22.855 3.995 ;
        END
    END C_L
    PIN NP_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.365 3.825 3.995 3.995 ;
        END
    END NP_H
    PIN NP_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.745 3.485 4.915 3.995 ;
        END
    END NP_L
    PIN NQ_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 8.425 3.825 8.595 4.335 ;
        END
    END NQ_H
    PIN NQ_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 7.505 3.825 8.135 3.995 ;
        END
    END NQ_L
    PIN NR_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 17.625 3.825 17.795 4.335 ;
        END
    END NR_H
    PIN NR_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 16.705 3.825 17.335 3.995 ;
        END
    END NR_L
    PIN P_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.145 4.505 0.775 4.675 ;
        END
    END P_H
    PIN P_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.145 1.445 0.775 1.615 ;
        END
    END P_L
    PIN Q_H
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 5.205 4.505 5.835 4.675 ;
        END
    END Q_H
    PIN Q_L
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 5.205 1.445 5.835 1.615 ;
        END
    END Q_L
    PIN R_H
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 13.485 4.505 14.115 4.675 ;
        END
    END R_H
    PIN R_L
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 13.485 1.445 14.115 1.615 ;
        END
    END R_L
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 5.060 0.240 ;
                RECT 5.060 -0.240 13.340 0.240 ;
                RECT 13.340 -0.240 26.220 0.240 ;
        END
    END VGND
    PIN VPC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 5.060 2.960 ;
                RECT 5.060 2.480 13.340 2.960 ;
                RECT 13.340 2.480 26.220 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 5.060 5.680 ;
                RECT 5.060 5.200 13.340 5.680 ;
                RECT 13.340 5.200 26.220 5.680 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 5.060 0.170 ;
            RECT 0.000 5.270 5.060 5.610 ;
            RECT 0.260 2.720 0.430 4.420 ;
            RECT 0.260 2.720 1.580 2.890 ;
            RECT 0.260 4.250 0.545 4.420 ;
            RECT 0.260 4.420 0.545 4.505 ;
            RECT 0.375 0.515 0.545 1.205 ;
            RECT 0.375 4.235 0.545 4.505 ;
            RECT 0.375 4.675 0.545 4.925 ;
            RECT 0.605 1.615 0.775 1.780 ;
            RECT 0.720 3.295 0.890 3.985 ;
            RECT 0.720 3.655 1.695 3.825 ;
            RECT 0.775 1.445 1.465 1.615 ;
            RECT 0.835 0.000 1.005 0.765 ;
            RECT 0.835 0.515 1.005 1.205 ;
            RECT 1.065 2.040 1.235 2.890 ;
            RECT 1.065 4.235 1.235 4.925 ;
            RECT 1.235 2.705 1.410 2.890 ;
            RECT 1.295 0.515 1.465 1.205 ;
            RECT 1.295 0.595 2.155 0.765 ;
            RECT 1.295 1.020 1.465 1.615 ;
            RECT 1.410 2.705 1.580 3.395 ;
            RECT 1.525 3.655 1.695 4.420 ;
            RECT 1.525 4.250 1.925 4.420 ;
            RECT 1.695 4.235 1.755 4.420 ;
            RECT 1.755 4.235 1.925 4.925 ;
            RECT 1.985 0.515 2.155 1.205 ;
            RECT 1.985 1.020 2.155 3.400 ;
            RECT 2.215 3.660 2.385 3.825 ;
            RECT 2.445 0.515 2.615 1.205 ;
            RECT 2.445 1.020 2.615 2.635 ;
            RECT 2.675 3.070 2.845 3.400 ;
            RECT 2.675 3.230 3.075 3.400 ;
            RECT 2.905 0.515 3.075 1.205 ;
            RECT 2.905 0.595 3.765 0.765 ;
            RECT 2.905 3.230 3.075 3.825 ;
            RECT 3.595 0.515 3.765 1.205 ;
            RECT 3.595 1.445 4.685 1.615 ;
            RECT 3.825 3.660 3.995 3.825 ;
            RECT 4.055 0.515 4.225 1.205 ;
            RECT 4.285 3.070 4.455 3.400 ;
            RECT 4.285 3.230 4.455 3.655 ;
            RECT 4.285 3.485 4.745 3.655 ;
            RECT 4.515 0.515 4.685 1.205 ;
            RECT 4.515 1.020 4.685 1.615 ;
            RECT 5.060 -0.170 13.340 0.170 ;
            RECT 5.060 5.270 13.340 5.610 ;
            RECT 5.320 2.720 5.490 4.420 ;
            RECT 5.320 2.720 6.640 2.890 ;
            RECT 5.320 4.250 5.605 4.420 ;
            RECT 5.320 4.420 5.605 4.505 ;
            RECT 5.435 0.515 5.605 1.205 ;
            RECT 5.435 4.235 5.605 4.505 ;
            RECT 5.435 4.675 5.605 4.925 ;
            RECT 5.665 1.615 5.835 1.780 ;
            RECT 5.780 3.295 5.950 3.985 ;
            RECT 5.780 3.655 7.100 3.825 ;
            RECT 5.835 1.445 6.525 1.615 ;
            RECT 5.895 0.000 6.065 0.765 ;
            RECT 5.895 0.515 6.065 1.205 ;
            RECT 6.125 2.040 6.295 2.890 ;
            RECT 6.125 4.235 6.295 4.925 ;
            RECT 6.295 2.705 6.470 2.890 ;
            RECT 6.355 0.515 6.525 1.205 ;
            RECT 6.355 0.595 7.675 0.765 ;
            RECT 6.355 1.020 6.525 1.615 ;
            RECT 6.470 2.705 6.640 3.395 ;
            RECT 6.815 3.655 6.985 4.420 ;
            RECT 6.815 4.235 6.985 4.925 ;
            RECT 6.930 0.595 7.100 3.825 ;
            RECT 7.505 0.515 7.675 1.205 ;
            RECT 7.505 1.020 7.675 1.615 ;
            RECT 7.735 3.660 7.905 3.825 ;
            RECT 7.965 0.515 8.135 1.205 ;
            RECT 7.965 1.020 8.135 2.635 ;
            RECT 8.195 3.070 8.365 3.400 ;
            RECT 8.195 3.230 8.595 3.400 ;
            RECT 8.425 0.515 8.595 1.205 ;
            RECT 8.425 3.230 8.595 3.825 ;
            RECT 8.885 1.020 9.055 4.845 ;
            RECT 8.885 1.020 9.745 1.190 ;
            RECT 8.885 4.675 13.195 4.845 ;
            RECT 9.345 2.210 9.515 3.400 ;
            RECT 9.345 2.210 12.735 2.380 ;
            RECT 9.575 0.515 9.745 1.205 ;
            RECT 9.805 2.635 9.975 3.825 ;
            RECT 9.805 2.635 12.275 2.805 ;
            RECT 10.035 0.515 10.205 1.205 ;
            RECT 10.265 3.070 10.435 3.400 ;
            RECT 10.265 4.335 12.275 4.420 ;
            RECT 10.435 4.250 12.275 4.335 ;
            RECT 10.495 0.515 10.665 1.205 ;
            RECT 10.495 1.445 12.045 1.615 ;
            RECT 10.955 0.515 11.125 1.205 ;
            RECT 11.185 3.070 11.355 3.400 ;
            RECT 11.185 3.230 11.815 3.400 ;
            RECT 11.415 0.515 11.585 1.205 ;
            RECT 11.645 3.660 11.815 3.825 ;
            RECT 11.815 3.825 12.735 3.995 ;
            RECT 11.875 0.515 12.045 1.205 ;
            RECT 11.875 1.020 12.045 1.615 ;
            RECT 12.105 2.635 12.275 3.315 ;
            RECT 12.105 3.070 12.275 3.400 ;
            RECT 12.335 0.515 12.505 1.205 ;
            RECT 12.565 2.210 12.735 3.995 ;
            RECT 13.025 1.020 13.195 4.845 ;
            RECT 13.340 -0.170 26.220 0.170 ;
            RECT 13.340 5.270 26.220 5.610 ;
            RECT 13.600 2.720 13.770 4.420 ;
            RECT 13.600 2.720 14.920 2.890 ;
            RECT 13.600 4.250 13.885 4.420 ;
            RECT 13.600 4.420 13.885 4.505 ;
            RECT 13.715 0.515 13.885 1.205 ;
            RECT 13.715 4.235 13.885 4.505 ;
            RECT 13.715 4.675 13.885 4.925 ;
            RECT 13.945 1.615 14.115 1.780 ;
            RECT 14.060 3.295 14.230 3.985 ;
            RECT 14.060 3.655 15.380 3.825 ;
            RECT 14.115 1.445 15.380 1.615 ;
            RECT 14.175 0.000 14.345 0.765 ;
            RECT 14.175 0.515 14.345 1.205 ;
            RECT 14.405 2.040 14.575 2.890 ;
            RECT 14.405 4.235 14.575 4.925 ;
            RECT 14.575 2.705 14.750 2.890 ;
            RECT 14.635 0.515 14.805 1.205 ;
            RECT 14.635 0.595 16.875 0.765 ;
            RECT 14.635 1.020 14.805 1.615 ;
            RECT 14.750 2.705 14.920 3.395 ;
            RECT 15.095 3.655 15.265 4.420 ;
            RECT 15.095 4.235 15.265 4.925 ;
            RECT 15.210 1.445 15.380 3.825 ;
            RECT 16.705 0.515 16.875 1.205 ;
            RECT 16.705 1.020 16.875 2.040 ;
            RECT 16.935 3.660 17.105 3.825 ;
            RECT 17.165 0.515 17.335 1.205 ;
            RECT 17.165 1.020 17.335 2.635 ;
            RECT 17.395 3.070 17.565 3.400 ;
            RECT 17.395 3.230 17.795 3.400 ;
            RECT 17.625 0.515 17.795 1.205 ;
            RECT 17.625 3.230 17.795 3.825 ;
            RECT 19.695 0.515 19.865 1.205 ;
            RECT 19.925 2.635 20.095 3.400 ;
            RECT 19.925 2.635 20.785 2.805 ;
            RECT 19.925 3.660 20.095 3.825 ;
            RECT 19.925 3.995 20.095 4.760 ;
            RECT 19.925 4.590 21.015 4.760 ;
            RECT 20.155 0.515 20.325 1.205 ;
            RECT 20.385 3.070 20.555 3.400 ;
            RECT 20.385 3.145 21.475 3.315 ;
            RECT 20.385 3.230 20.555 3.825 ;
            RECT 20.615 0.515 20.785 1.205 ;
            RECT 20.615 1.020 20.785 2.805 ;
            RECT 20.845 3.660 21.015 3.990 ;
            RECT 20.845 3.740 21.015 4.760 ;
            RECT 21.075 0.515 21.245 1.205 ;
            RECT 21.075 1.020 21.245 1.615 ;
            RECT 21.075 1.445 23.545 1.615 ;
            RECT 21.305 3.070 21.475 3.400 ;
            RECT 21.535 0.515 21.705 1.205 ;
            RECT 21.765 2.210 21.935 3.825 ;
            RECT 21.765 2.210 24.235 2.380 ;
            RECT 21.995 0.515 22.165 1.205 ;
            RECT 22.225 2.635 22.395 3.315 ;
            RECT 22.225 2.635 23.775 2.805 ;
            RECT 22.225 3.070 22.395 3.400 ;
            RECT 22.225 4.335 24.235 4.420 ;
            RECT 22.395 4.250 24.235 4.335 ;
            RECT 22.455 0.515 22.625 1.205 ;
            RECT 22.915 0.515 23.085 1.205 ;
            RECT 23.145 3.070 23.315 3.400 ;
            RECT 23.375 0.515 23.545 1.205 ;
            RECT 23.375 1.020 23.545 1.615 ;
            RECT 23.605 2.635 23.775 3.825 ;
            RECT 23.835 0.515 24.005 1.205 ;
            RECT 23.835 1.020 24.005 1.615 ;
            RECT 24.065 2.210 24.235 3.315 ;
            RECT 24.065 3.070 24.235 3.400 ;
            RECT 24.295 0.515 24.465 1.205 ;
            RECT 24.295 1.020 24.695 1.190 ;
            RECT 24.465 1.020 24.525 1.205 ;
            RECT 24.525 1.020 24.695 4.845 ;
        LAYER met1 ;
            RECT 0.315 0.905 0.605 1.135 ;
            RECT 0.390 0.950 3.060 1.090 ;
            RECT 1.005 2.010 1.295 2.240 ;
            RECT 1.005 4.220 1.295 4.450 ;
            RECT 1.080 0.950 1.220 2.195 ;
            RECT 1.080 2.960 1.220 4.405 ;
            RECT 1.465 3.625 1.755 3.855 ;
            RECT 1.540 3.245 1.680 3.810 ;
            RECT 1.540 3.245 2.140 3.385 ;
            RECT 1.925 1.415 2.215 1.645 ;
            RECT 1.925 3.200 2.215 3.430 ;
            RECT 1.925 3.750 2.215 4.070 ;
            RECT 2.000 1.460 3.750 1.600 ;
            RECT 2.385 2.435 2.675 2.480 ;
            RECT 2.845 0.905 3.135 1.135 ;
            RECT 2.845 3.750 3.135 4.070 ;
            RECT 3.535 1.415 3.825 1.645 ;
            RECT 3.995 0.990 4.285 1.220 ;
            RECT 4.070 1.035 4.210 2.480 ;
            RECT 5.375 0.905 5.665 1.135 ;
            RECT 5.450 0.950 10.190 1.090 ;
            RECT 6.065 2.010 6.355 2.240 ;
            RECT 6.065 4.220 6.355 4.450 ;
            RECT 6.140 0.950 6.280 2.195 ;
            RECT 6.140 2.960 6.280 4.405 ;
            RECT 7.445 1.415 7.735 1.645 ;
            RECT 7.520 1.460 10.650 1.600 ;
            RECT 7.905 2.435 8.195 2.480 ;
            RECT 8.365 0.905 8.655 1.135 ;
            RECT 9.285 3.200 9.575 3.430 ;
            RECT 9.285 3.750 9.575 4.070 ;
            RECT 9.360 3.245 10.420 3.385 ;
            RECT 9.975 0.905 10.265 1.135 ;
            RECT 10.190 4.630 10.510 4.890 ;
            RECT 10.205 3.200 10.495 3.430 ;
            RECT 10.205 3.750 10.495 4.070 ;
            RECT 10.280 3.840 10.420 4.830 ;
            RECT 10.435 0.565 10.725 0.795 ;
            RECT 10.435 1.415 10.725 1.645 ;
            RECT 10.510 0.610 12.490 0.750 ;
            RECT 10.665 3.410 10.955 3.730 ;
            RECT 10.895 0.990 11.185 1.220 ;
            RECT 10.970 1.035 11.110 2.480 ;
            RECT 11.125 3.750 11.415 4.070 ;
            RECT 11.355 0.990 11.645 1.220 ;
            RECT 11.430 1.035 13.180 1.175 ;
            RECT 11.585 3.200 11.875 3.430 ;
            RECT 11.660 3.245 12.260 3.385 ;
            RECT 12.045 4.220 12.335 4.450 ;
            RECT 12.120 3.245 12.260 4.405 ;
            RECT 12.275 0.565 12.565 0.795 ;
            RECT 12.995 0.960 13.225 1.250 ;
            RECT 13.655 0.905 13.945 1.135 ;
            RECT 13.730 0.950 17.780 1.090 ;
            RECT 14.345 2.010 14.635 2.240 ;
            RECT 14.345 4.220 14.635 4.450 ;
            RECT 14.420 0.950 14.560 2.195 ;
            RECT 14.420 2.960 14.560 4.405 ;
            RECT 16.645 1.840 16.935 2.070 ;
            RECT 16.720 1.885 24.450 2.025 ;
            RECT 17.105 2.435 17.395 2.480 ;
            RECT 17.565 0.905 17.855 1.135 ;
            RECT 17.640 0.950 17.780 1.600 ;
            RECT 17.640 1.460 23.990 1.600 ;
            RECT 19.405 3.750 19.695 4.070 ;
            RECT 19.635 0.990 19.925 1.220 ;
            RECT 19.710 1.035 21.690 1.175 ;
            RECT 19.865 3.200 20.155 3.430 ;
            RECT 19.940 3.245 21.000 3.385 ;
            RECT 20.095 0.565 20.385 0.795 ;
            RECT 20.170 0.610 22.610 0.750 ;
            RECT 20.310 3.780 20.630 4.040 ;
            RECT 20.310 4.630 20.630 4.890 ;
            RECT 20.325 3.750 20.615 4.070 ;
            RECT 20.400 3.840 20.540 4.830 ;
            RECT 20.860 3.245 21.000 4.830 ;
            RECT 20.860 4.690 24.680 4.830 ;
            RECT 21.245 3.750 21.535 4.070 ;
            RECT 21.475 0.990 21.765 1.220 ;
            RECT 21.935 0.990 22.225 1.220 ;
            RECT 22.010 1.035 24.450 1.175 ;
            RECT 22.395 0.565 22.685 0.795 ;
            RECT 22.855 0.565 23.145 0.795 ;
            RECT 22.930 0.610 24.795 0.750 ;
            RECT 23.085 3.200 23.375 3.430 ;
            RECT 23.085 3.750 23.375 4.070 ;
            RECT 23.160 3.245 24.220 3.385 ;
            RECT 23.775 1.415 24.065 1.645 ;
            RECT 24.005 4.220 24.295 4.450 ;
            RECT 24.080 3.245 24.220 4.405 ;
            RECT 24.310 1.035 24.450 2.025 ;
            RECT 24.465 4.645 24.755 4.875 ;
            RECT 24.655 0.610 24.795 2.480 ;
        LAYER met2 ;
            RECT 1.940 3.750 2.200 4.070 ;
            RECT 2.000 3.415 2.140 3.895 ;
            RECT 2.000 3.415 9.500 3.555 ;
            RECT 2.860 3.750 3.120 4.070 ;
            RECT 2.920 3.925 3.060 4.405 ;
            RECT 2.920 4.265 21.460 4.405 ;
            RECT 9.300 3.750 9.560 4.070 ;
            RECT 9.360 3.075 9.500 3.895 ;
            RECT 9.360 3.075 23.300 3.215 ;
            RECT 10.190 3.780 10.510 4.040 ;
            RECT 10.190 4.630 10.510 4.890 ;
            RECT 10.220 3.750 10.480 4.070 ;
            RECT 10.280 4.690 20.540 4.830 ;
            RECT 10.680 3.410 10.940 3.730 ;
            RECT 10.740 3.415 19.620 3.555 ;
            RECT 11.140 3.750 11.400 4.070 ;
            RECT 11.200 3.925 11.340 4.405 ;
            RECT 19.420 3.750 19.680 4.070 ;
            RECT 19.480 3.415 19.620 3.895 ;
            RECT 20.310 3.780 20.630 4.040 ;
            RECT 20.310 4.630 20.630 4.890 ;
            RECT 20.340 3.750 20.600 4.070 ;
            RECT 21.260 3.750 21.520 4.070 ;
            RECT 21.320 3.925 21.460 4.405 ;
            RECT 23.100 3.750 23.360 4.070 ;
            RECT 23.160 3.075 23.300 3.895 ;
    END
END olrow_pfal__pperes_1
END LIBRARY

