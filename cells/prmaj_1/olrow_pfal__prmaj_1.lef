VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__prmaj_1
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 27.600 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN A_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 6.125 3.825 6.755 3.995 ;
                RECT 12.565 3.825 13.195 3.995 ;
                RECT 22.225 3.825 22.855 3.995 ;
        END
    END A_H
    PIN A_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.285 3.825 4.915 3.995 ;
                RECT 14.405 3.825 15.035 3.995 ;
                RECT 24.065 3.825 24.695 3.995 ;
        END
    END A_L
    PIN B_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 5.205 3.825 5.375 4.335 ;
                RECT 13.485 3.825 14.115 3.995 ;
                RECT 21.305 3.825 21.935 3.995 ;
        END
    END B_H
    PIN B_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 5.665 3.485 5.835 3.995 ;
                RECT 11.645 3.825 12.275 3.995 ;
                RECT 23.145 3.825 23.775 3.995 ;
        END
    END B_L
    PIN C_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 16.245 3.825 16.875 3.995 ;
                RECT 25.905 3.825 26.535 3.995 ;
        END
    END C_H
    PIN C_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 17.165 3.825 17.335 4.335 ;
                RECT 26.825 3.825 26.995 4.335 ;
        END
    END C_L
    PIN NP_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.365 3.825 3.535 4.335 ;
        END
    END NP_H
    PIN NP_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.445 3.825 3.075 3.995 ;
        END
    END NP_L
    PIN NQ_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 11.185 3.825 11.355 4.335 ;
        END
    END NQ_H
    PIN NQ_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 10.265 3.825 10.895 3.995 ;
        END
    END NQ_L
    PIN NR_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 20.845 3.825 21.015 4.335 ;
        END
    END NR_H
    PIN NR_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 19.925 3.825 20.555 3.995 ;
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
                RECT 8.425 4.505 9.055 4.675 ;
        END
    END Q_H
    PIN Q_L
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 8.425 1.445 9.055 1.615 ;
        END
    END Q_L
    PIN R_H
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 18.085 4.505 18.715 4.675 ;
        END
    END R_H
    PIN R_L
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 18.085 1.445 18.715 1.615 ;
        END
    END R_L
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 8.280 0.240 ;
                RECT 8.280 -0.240 17.940 0.240 ;
                RECT 17.940 -0.240 27.600 0.240 ;
        END
    END VGND
    PIN VPC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 8.280 2.960 ;
                RECT 8.280 2.480 17.940 2.960 ;
                RECT 17.940 2.480 27.600 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 8.280 5.680 ;
                RECT 8.280 5.200 17.940 5.680 ;
                RECT 17.940 5.200 27.600 5.680 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 8.280 0.170 ;
            RECT 0.000 5.270 8.280 5.610 ;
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
            RECT 0.775 1.445 1.465 1.615 ;
            RECT 0.835 0.000 1.005 0.765 ;
            RECT 0.835 0.515 1.005 1.205 ;
            RECT 1.065 2.040 1.235 2.890 ;
            RECT 1.065 4.235 1.235 4.925 ;
            RECT 1.235 2.705 1.410 2.890 ;
            RECT 1.295 0.515 1.465 1.205 ;
            RECT 1.295 0.595 2.615 0.765 ;
            RECT 1.295 1.020 1.465 1.615 ;
            RECT 1.410 2.705 1.580 3.395 ;
            RECT 1.755 3.655 1.925 4.420 ;
            RECT 1.755 4.235 1.925 4.925 ;
            RECT 1.870 0.595 2.040 3.825 ;
            RECT 2.445 0.515 2.615 1.205 ;
            RECT 2.445 1.020 2.615 1.615 ;
            RECT 2.675 3.660 2.845 3.825 ;
            RECT 2.905 0.515 3.075 1.205 ;
            RECT 2.905 1.020 3.075 2.635 ;
            RECT 3.135 3.070 3.305 3.400 ;
            RECT 3.135 3.230 3.535 3.400 ;
            RECT 3.365 0.515 3.535 1.205 ;
            RECT 3.365 3.230 3.535 3.825 ;
            RECT 3.825 1.020 3.995 4.845 ;
            RECT 3.825 1.020 4.685 1.190 ;
            RECT 3.825 4.675 8.135 4.845 ;
            RECT 4.285 2.210 4.455 3.400 ;
            RECT 4.285 2.210 7.675 2.380 ;
            RECT 4.515 0.515 4.685 1.205 ;
            RECT 4.745 2.635 4.915 3.825 ;
            RECT 4.745 2.635 7.215 2.805 ;
            RECT 4.975 0.515 5.145 1.205 ;
            RECT 5.205 3.070 5.375 3.400 ;
            RECT 5.205 4.335 7.215 4.420 ;
            RECT 5.375 4.250 7.215 4.335 ;
            RECT 5.435 0.515 5.605 1.205 ;
            RECT 5.435 1.445 6.985 1.615 ;
            RECT 5.895 0.515 6.065 1.205 ;
            RECT 6.125 3.070 6.295 3.400 ;
            RECT 6.125 3.230 6.755 3.400 ;
            RECT 6.355 0.515 6.525 1.205 ;
            RECT 6.585 3.660 6.755 3.825 ;
            RECT 6.755 3.825 7.675 3.995 ;
            RECT 6.815 0.515 6.985 1.205 ;
            RECT 6.815 1.020 6.985 1.615 ;
            RECT 7.045 2.635 7.215 3.315 ;
            RECT 7.045 3.070 7.215 3.400 ;
            RECT 7.275 0.515 7.445 1.205 ;
            RECT 7.505 2.210 7.675 3.995 ;
            RECT 7.965 1.020 8.135 4.845 ;
            RECT 8.280 -0.170 17.940 0.170 ;
            RECT 8.280 5.270 17.940 5.610 ;
            RECT 8.540 2.720 8.710 4.420 ;
            RECT 8.540 2.720 9.860 2.890 ;
            RECT 8.540 4.250 8.825 4.420 ;
            RECT 8.540 4.420 8.825 4.505 ;
            RECT 8.655 0.515 8.825 1.205 ;
            RECT 8.655 4.235 8.825 4.505 ;
            RECT 8.655 4.675 8.825 4.925 ;
            RECT 8.885 1.615 9.055 1.780 ;
            RECT 9.000 3.295 9.170 3.985 ;
            RECT 9.000 3.655 9.975 3.825 ;
            RECT 9.055 1.445 9.745 1.615 ;
            RECT 9.115 0.000 9.285 0.765 ;
            RECT 9.115 0.515 9.285 1.205 ;
            RECT 9.345 2.040 9.515 2.890 ;
            RECT 9.345 4.235 9.515 4.925 ;
            RECT 9.515 2.705 9.690 2.890 ;
            RECT 9.575 0.515 9.745 1.205 ;
            RECT 9.575 0.595 10.435 0.765 ;
            RECT 9.575 1.020 9.745 1.615 ;
            RECT 9.690 2.705 9.860 3.395 ;
            RECT 9.805 3.655 9.975 4.420 ;
            RECT 9.805 4.250 10.205 4.420 ;
            RECT 9.975 4.235 10.035 4.420 ;
            RECT 10.035 4.235 10.205 4.925 ;
            RECT 10.265 0.515 10.435 1.205 ;
            RECT 10.265 1.020 10.435 3.400 ;
            RECT 10.495 3.660 10.665 3.825 ;
            RECT 10.725 0.515 10.895 1.205 ;
            RECT 10.725 1.020 10.895 2.635 ;
            RECT 10.955 3.070 11.125 3.400 ;
            RECT 10.955 3.230 11.355 3.400 ;
            RECT 11.185 0.515 11.355 1.205 ;
            RECT 11.185 0.595 12.045 0.765 ;
            RECT 11.185 3.230 11.355 3.825 ;
            RECT 11.875 0.515 12.045 1.205 ;
            RECT 12.105 3.230 12.275 3.825 ;
            RECT 12.335 0.515 12.505 1.205 ;
            RECT 12.335 1.020 12.505 2.040 ;
            RECT 12.335 1.870 16.415 2.040 ;
            RECT 12.565 3.070 12.735 3.400 ;
            RECT 12.565 3.230 12.735 3.825 ;
            RECT 12.565 3.740 13.195 3.825 ;
            RECT 12.795 0.515 12.965 1.205 ;
            RECT 13.025 3.660 13.195 3.825 ;
            RECT 13.255 1.445 15.725 1.615 ;
            RECT 13.485 3.070 13.655 3.400 ;
            RECT 13.715 0.515 13.885 1.205 ;
            RECT 13.945 3.660 14.115 3.825 ;
            RECT 13.945 3.995 14.115 4.420 ;
            RECT 13.945 4.250 15.495 4.420 ;
            RECT 14.405 3.070 14.575 3.400 ;
            RECT 14.405 3.230 14.575 3.825 ;
            RECT 14.405 3.740 15.035 3.825 ;
            RECT 14.635 0.515 14.805 1.205 ;
            RECT 14.635 1.020 14.805 1.615 ;
            RECT 14.865 3.660 15.035 3.825 ;
            RECT 15.095 0.515 15.265 1.205 ;
            RECT 15.325 3.070 15.495 3.400 ;
            RECT 15.325 3.230 15.495 4.420 ;
            RECT 15.555 0.515 15.725 1.205 ;
            RECT 15.555 1.020 15.725 1.615 ;
            RECT 16.245 0.515 16.415 1.205 ;
            RECT 16.245 1.020 16.415 2.040 ;
            RECT 16.475 3.660 16.645 3.825 ;
            RECT 16.705 0.515 16.875 1.205 ;
            RECT 16.935 3.070 17.105 3.400 ;
            RECT 16.935 3.230 17.335 3.400 ;
            RECT 17.165 0.515 17.335 1.205 ;
            RECT 17.165 3.230 17.335 3.825 ;
            RECT 17.940 -0.170 27.600 0.170 ;
            RECT 17.940 5.270 27.600 5.610 ;
            RECT 18.200 2.720 18.370 4.420 ;
            RECT 18.200 2.720 19.520 2.890 ;
            RECT 18.200 4.250 18.485 4.420 ;
            RECT 18.200 4.420 18.485 4.505 ;
            RECT 18.315 0.515 18.485 1.205 ;
            RECT 18.315 4.235 18.485 4.505 ;
            RECT 18.315 4.675 18.485 4.925 ;
            RECT 18.545 1.615 18.715 1.780 ;
            RECT 18.660 3.295 18.830 3.985 ;
            RECT 18.660 3.655 19.635 3.825 ;
            RECT 18.715 1.445 19.405 1.615 ;
            RECT 18.775 0.000 18.945 0.765 ;
            RECT 18.775 0.515 18.945 1.205 ;
            RECT 19.005 2.040 19.175 2.890 ;
            RECT 19.005 4.235 19.175 4.925 ;
            RECT 19.175 2.705 19.350 2.890 ;
            RECT 19.235 0.515 19.405 1.205 ;
            RECT 19.235 0.595 20.095 0.765 ;
            RECT 19.235 1.020 19.405 1.615 ;
            RECT 19.350 2.705 19.520 3.395 ;
            RECT 19.465 3.655 19.635 4.420 ;
            RECT 19.465 4.250 19.865 4.420 ;
            RECT 19.635 4.235 19.695 4.420 ;
            RECT 19.695 4.235 19.865 4.925 ;
            RECT 19.925 0.515 20.095 1.205 ;
            RECT 19.925 1.020 20.095 3.400 ;
            RECT 20.155 3.660 20.325 3.825 ;
            RECT 20.385 0.515 20.555 1.205 ;
            RECT 20.385 1.020 20.555 2.635 ;
            RECT 20.615 3.070 20.785 3.400 ;
            RECT 20.615 3.230 21.015 3.400 ;
            RECT 20.845 0.515 21.015 1.205 ;
            RECT 20.845 0.595 21.705 0.765 ;
            RECT 20.845 3.230 21.015 3.825 ;
            RECT 21.535 0.515 21.705 1.205 ;
            RECT 21.765 3.230 21.935 3.825 ;
            RECT 21.995 0.515 22.165 1.205 ;
            RECT 21.995 1.020 22.165 2.040 ;
            RECT 21.995 1.870 26.075 2.040 ;
            RECT 22.225 3.070 22.395 3.400 ;
            RECT 22.225 3.230 22.395 3.825 ;
            RECT 22.225 3.740 22.855 3.825 ;
            RECT 22.455 0.515 22.625 1.205 ;
            RECT 22.685 3.660 22.855 3.825 ;
            RECT 22.915 1.445 25.385 1.615 ;
            RECT 23.145 3.070 23.315 3.400 ;
            RECT 23.375 0.515 23.545 1.205 ;
            RECT 23.605 3.660 23.775 3.825 ;
            RECT 23.605 3.995 23.775 4.420 ;
            RECT 23.605 4.250 25.155 4.420 ;
            RECT 24.065 3.070 24.235 3.400 ;
            RECT 24.065 3.230 24.235 3.825 ;
            RECT 24.065 3.740 24.695 3.825 ;
            RECT 24.295 0.515 24.465 1.205 ;
            RECT 24.295 1.020 24.465 1.615 ;
            RECT 24.525 3.660 24.695 3.825 ;
            RECT 24.755 0.515 24.925 1.205 ;
            RECT 24.985 3.070 25.155 3.400 ;
            RECT 24.985 3.230 25.155 4.420 ;
            RECT 25.215 0.515 25.385 1.205 ;
            RECT 25.215 1.020 25.385 1.615 ;
            RECT 25.905 0.515 26.075 1.205 ;
            RECT 25.905 1.020 26.075 2.040 ;
            RECT 26.135 3.660 26.305 3.825 ;
            RECT 26.365 0.515 26.535 1.205 ;
            RECT 26.595 3.070 26.765 3.400 ;
            RECT 26.595 3.230 26.995 3.400 ;
            RECT 26.825 0.515 26.995 1.205 ;
            RECT 26.825 3.230 26.995 3.825 ;
        LAYER met1 ;
            RECT 0.315 0.905 0.605 1.135 ;
            RECT 0.390 0.950 5.130 1.090 ;
            RECT 1.005 2.010 1.295 2.240 ;
            RECT 1.005 4.220 1.295 4.450 ;
            RECT 1.080 0.950 1.220 2.195 ;
            RECT 1.080 2.960 1.220 4.405 ;
            RECT 2.385 1.415 2.675 1.645 ;
            RECT 2.460 1.460 5.590 1.600 ;
            RECT 2.845 2.435 3.135 2.480 ;
            RECT 3.305 0.905 3.595 1.135 ;
            RECT 4.210 3.780 4.530 4.040 ;
            RECT 4.225 3.200 4.515 3.430 ;
            RECT 4.225 3.750 4.515 4.070 ;
            RECT 4.240 4.685 4.500 5.005 ;
            RECT 4.300 3.245 5.360 3.385 ;
            RECT 4.300 3.840 4.440 4.915 ;
            RECT 4.670 4.630 4.990 4.890 ;
            RECT 4.700 3.580 4.960 3.900 ;
            RECT 4.760 3.670 4.900 4.830 ;
            RECT 4.915 0.905 5.205 1.135 ;
            RECT 5.145 3.200 5.435 3.430 ;
            RECT 5.145 3.750 5.435 4.070 ;
            RECT 5.375 0.565 5.665 0.795 ;
            RECT 5.375 1.415 5.665 1.645 ;
            RECT 5.450 0.610 7.430 0.750 ;
            RECT 5.605 3.410 5.895 3.730 ;
            RECT 5.835 0.990 6.125 1.220 ;
            RECT 5.910 1.035 6.050 2.480 ;
            RECT 6.050 4.630 6.370 4.890 ;
            RECT 6.065 3.750 6.355 4.070 ;
            RECT 6.140 3.840 6.280 4.830 ;
            RECT 6.295 0.990 6.585 1.220 ;
            RECT 6.370 1.035 8.120 1.175 ;
            RECT 6.525 3.200 6.815 3.430 ;
            RECT 6.600 3.245 7.200 3.385 ;
            RECT 6.985 4.220 7.275 4.450 ;
            RECT 7.060 3.245 7.200 4.405 ;
            RECT 7.215 0.565 7.505 0.795 ;
            RECT 7.935 0.960 8.165 1.250 ;
            RECT 8.595 0.905 8.885 1.135 ;
            RECT 8.670 0.950 12.950 1.090 ;
            RECT 9.285 2.010 9.575 2.240 ;
            RECT 9.285 4.220 9.575 4.450 ;
            RECT 9.360 0.950 9.500 2.195 ;
            RECT 9.360 2.960 9.500 4.405 ;
            RECT 9.745 3.625 10.035 3.855 ;
            RECT 9.820 3.245 9.960 3.810 ;
            RECT 9.820 3.245 10.420 3.385 ;
            RECT 10.205 1.415 10.495 1.645 ;
            RECT 10.205 3.200 10.495 3.430 ;
            RECT 10.280 1.460 13.410 1.600 ;
            RECT 10.665 2.435 10.955 2.480 ;
            RECT 11.110 4.630 11.430 4.890 ;
            RECT 11.125 0.905 11.415 1.135 ;
            RECT 11.140 3.750 11.400 4.070 ;
            RECT 11.200 3.840 11.340 4.830 ;
            RECT 11.585 3.750 11.875 4.070 ;
            RECT 12.045 3.200 12.335 3.430 ;
            RECT 12.120 3.245 13.640 3.385 ;
            RECT 12.490 3.780 12.810 4.040 ;
            RECT 12.490 4.630 12.810 4.890 ;
            RECT 12.505 3.750 12.795 4.070 ;
            RECT 12.580 3.840 12.720 4.830 ;
            RECT 12.735 0.905 13.025 1.135 ;
            RECT 13.195 1.415 13.485 1.645 ;
            RECT 13.425 3.200 13.715 3.430 ;
            RECT 13.425 3.750 13.715 4.070 ;
            RECT 13.655 0.990 13.945 1.220 ;
            RECT 13.730 1.035 13.870 2.480 ;
            RECT 14.330 3.780 14.650 4.040 ;
            RECT 14.330 4.715 14.650 4.975 ;
            RECT 14.345 3.750 14.635 4.070 ;
            RECT 14.420 3.840 14.560 4.915 ;
            RECT 15.035 0.565 15.325 0.795 ;
            RECT 15.110 0.610 17.320 0.750 ;
            RECT 16.185 3.750 16.475 4.070 ;
            RECT 16.630 4.715 16.950 4.975 ;
            RECT 16.645 0.990 16.935 1.220 ;
            RECT 16.660 3.750 16.920 4.070 ;
            RECT 16.720 1.035 16.860 2.480 ;
            RECT 16.720 3.840 16.860 4.915 ;
            RECT 17.105 0.565 17.395 0.795 ;
            RECT 17.105 3.750 17.395 4.070 ;
            RECT 18.255 0.905 18.545 1.135 ;
            RECT 18.330 0.950 22.610 1.090 ;
            RECT 18.945 2.010 19.235 2.240 ;
            RECT 18.945 4.220 19.235 4.450 ;
            RECT 19.020 0.950 19.160 2.195 ;
            RECT 19.020 2.960 19.160 4.405 ;
            RECT 19.405 3.625 19.695 3.855 ;
            RECT 19.480 3.245 19.620 3.810 ;
            RECT 19.480 3.245 20.080 3.385 ;
            RECT 19.865 1.415 20.155 1.645 ;
            RECT 19.865 3.200 20.155 3.430 ;
            RECT 19.940 1.460 23.070 1.600 ;
            RECT 20.325 2.435 20.615 2.480 ;
            RECT 20.770 4.630 21.090 4.890 ;
            RECT 20.785 0.905 21.075 1.135 ;
            RECT 20.800 3.750 21.060 4.070 ;
            RECT 20.860 3.840 21.000 4.830 ;
            RECT 21.245 3.750 21.535 4.070 ;
            RECT 21.705 3.200 21.995 3.430 ;
            RECT 21.780 3.245 23.300 3.385 ;
            RECT 22.165 3.750 22.455 4.070 ;
            RECT 22.395 0.905 22.685 1.135 ;
            RECT 22.855 1.415 23.145 1.645 ;
            RECT 23.085 3.200 23.375 3.430 ;
            RECT 23.085 3.750 23.375 4.070 ;
            RECT 23.315 0.990 23.605 1.220 ;
            RECT 23.390 1.035 23.530 2.480 ;
            RECT 23.530 4.205 23.850 4.465 ;
            RECT 23.560 3.155 23.820 3.475 ;
            RECT 23.620 3.245 23.760 4.405 ;
            RECT 24.005 3.750 24.295 4.070 ;
            RECT 24.695 0.565 24.985 0.795 ;
            RECT 24.770 0.610 26.980 0.750 ;
            RECT 25.845 3.750 26.135 4.070 ;
            RECT 26.290 4.630 26.610 4.890 ;
            RECT 26.305 0.990 26.595 1.220 ;
            RECT 26.320 3.835 26.580 4.155 ;
            RECT 26.380 1.035 26.520 2.480 ;
            RECT 26.380 3.925 26.520 4.830 ;
            RECT 26.765 0.565 27.055 0.795 ;
            RECT 26.765 3.750 27.055 4.070 ;
            RECT 27.240 3.325 27.500 3.645 ;
            RECT 27.240 4.685 27.500 5.005 ;
            RECT 27.300 3.415 27.440 4.915 ;
        LAYER met2 ;
            RECT 4.240 3.750 4.500 4.070 ;
            RECT 4.240 4.685 4.500 5.005 ;
            RECT 4.300 2.735 4.440 3.895 ;
            RECT 4.300 2.735 24.220 2.875 ;
            RECT 4.300 4.775 4.440 5.255 ;
            RECT 4.300 5.005 4.500 5.115 ;
            RECT 4.300 5.115 14.560 5.255 ;
            RECT 4.670 3.610 4.990 3.870 ;
            RECT 4.670 4.630 4.990 4.890 ;
            RECT 4.760 3.075 4.900 3.810 ;
            RECT 4.760 3.075 23.760 3.215 ;
            RECT 4.760 4.690 6.280 4.830 ;
            RECT 5.160 3.750 5.420 4.070 ;
            RECT 5.220 3.925 5.360 4.405 ;
            RECT 5.220 4.265 21.460 4.405 ;
            RECT 5.620 3.410 5.880 3.730 ;
            RECT 5.680 3.415 23.300 3.555 ;
            RECT 6.050 3.780 6.370 4.040 ;
            RECT 6.050 4.630 6.370 4.890 ;
            RECT 6.080 3.750 6.340 4.070 ;
            RECT 6.140 3.840 11.340 3.980 ;
            RECT 11.110 3.780 11.430 4.040 ;
            RECT 11.110 4.630 11.430 4.890 ;
            RECT 11.200 4.690 12.720 4.830 ;
            RECT 11.600 3.750 11.860 4.070 ;
            RECT 11.660 3.415 11.800 3.895 ;
            RECT 12.490 3.780 12.810 4.040 ;
            RECT 12.490 4.630 12.810 4.890 ;
            RECT 12.520 3.750 12.780 4.070 ;
            RECT 13.440 3.750 13.700 4.070 ;
            RECT 13.500 3.925 13.640 4.405 ;
            RECT 14.330 3.780 14.650 4.040 ;
            RECT 14.330 4.715 14.650 4.975 ;
            RECT 14.330 4.975 14.560 5.115 ;
            RECT 14.360 3.750 14.620 4.070 ;
            RECT 14.420 4.775 14.560 5.255 ;
            RECT 16.200 3.750 16.460 4.070 ;
            RECT 16.260 3.840 16.860 3.980 ;
            RECT 16.630 3.780 16.950 4.040 ;
            RECT 16.630 4.715 16.950 4.975 ;
            RECT 16.720 4.775 16.860 5.255 ;
            RECT 16.720 4.975 16.950 5.115 ;
            RECT 16.720 5.115 27.440 5.255 ;
            RECT 17.120 3.750 17.380 4.070 ;
            RECT 17.180 3.840 21.000 3.980 ;
            RECT 20.770 3.780 21.090 4.040 ;
            RECT 20.770 4.630 21.090 4.890 ;
            RECT 20.860 4.690 26.520 4.830 ;
            RECT 21.260 3.750 21.520 4.070 ;
            RECT 21.320 3.925 21.460 4.405 ;
            RECT 22.180 3.750 22.440 4.070 ;
            RECT 22.240 3.925 22.380 4.405 ;
            RECT 22.240 4.265 23.760 4.405 ;
            RECT 23.100 3.750 23.360 4.070 ;
            RECT 23.160 3.415 23.300 3.895 ;
            RECT 23.530 3.185 23.850 3.445 ;
            RECT 23.530 4.205 23.850 4.465 ;
            RECT 23.620 3.075 23.760 3.385 ;
            RECT 24.020 3.750 24.280 4.070 ;
            RECT 24.080 2.735 24.220 3.895 ;
            RECT 25.860 3.750 26.120 4.070 ;
            RECT 25.920 3.415 26.060 3.895 ;
            RECT 25.920 3.415 27.440 3.555 ;
            RECT 26.290 3.865 26.610 4.125 ;
            RECT 26.290 4.630 26.610 4.890 ;
            RECT 26.380 3.925 26.980 4.065 ;
            RECT 26.780 3.750 27.040 4.070 ;
            RECT 27.240 3.325 27.500 3.645 ;
            RECT 27.240 4.685 27.500 5.005 ;
            RECT 27.240 5.005 27.440 5.115 ;
            RECT 27.300 4.775 27.440 5.255 ;
    END
END olrow_pfal__prmaj_1
END LIBRARY

