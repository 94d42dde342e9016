VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__inv_1
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.380 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.145 1.785 0.545 2.295 ;
        END
    END A
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 1.380 0.240 ;
        END
    END VGND
    PIN VPC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 1.380 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 1.380 5.680 ;
        END
    END VPWR
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.835 3.145 1.320 3.655 ;
        END
    END Y
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 1.380 0.170 ;
            RECT 0.000 5.270 1.380 5.610 ;
            RECT 0.375 0.000 0.545 1.110 ;
            RECT 0.375 4.155 0.545 5.440 ;
            RECT 0.835 0.420 1.005 3.145 ;
            RECT 0.835 3.655 1.005 4.845 ;
    END
END olrow_pfal__inv_1
MACRO olrow_pfal__buf_1
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 2.300 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.145 1.785 0.545 2.295 ;
        END
    END A
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 2.300 0.240 ;
        END
    END VGND
    PIN VPC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 2.300 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 2.300 5.680 ;
        END
    END VPWR
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.855 3.145 2.155 3.655 ;
        END
    END X
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 2.300 0.170 ;
            RECT 0.000 5.270 2.300 5.610 ;
            RECT 0.375 0.000 0.545 1.110 ;
            RECT 0.375 4.155 0.545 5.440 ;
            RECT 0.835 0.420 1.005 4.845 ;
            RECT 0.835 1.875 1.565 2.205 ;
            RECT 1.395 0.000 1.565 1.110 ;
            RECT 1.395 4.155 1.565 5.440 ;
            RECT 1.855 0.420 2.025 3.145 ;
            RECT 1.855 3.655 2.025 4.845 ;
    END
END olrow_pfal__buf_1
MACRO olrow_pfal__tiehi_1
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.380 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN HI
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.145 3.145 0.545 3.655 ;
        END
    END HI
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 1.380 0.240 ;
        END
    END VGND
    PIN VPC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 1.380 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 1.380 5.680 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 1.380 0.170 ;
            RECT 0.000 5.270 1.380 5.610 ;
            RECT 0.375 0.000 0.545 1.110 ;
            RECT 0.375 1.875 0.545 3.145 ;
            RECT 0.375 3.655 0.545 4.845 ;
            RECT 0.835 0.420 1.005 3.565 ;
            RECT 0.835 4.155 1.005 5.440 ;
    END
END olrow_pfal__tiehi_1
MACRO olrow_pfal__tielo_1
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.380 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN LO
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.835 1.785 1.235 2.295 ;
        END
    END LO
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 1.380 0.240 ;
        END
    END VGND
    PIN VPC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 1.380 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 1.380 5.680 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 1.380 0.170 ;
            RECT 0.000 5.270 1.380 5.610 ;
            RECT 0.375 0.000 0.545 1.110 ;
            RECT 0.375 1.875 0.545 4.845 ;
            RECT 0.835 0.420 1.005 1.785 ;
            RECT 0.835 2.295 1.005 3.565 ;
            RECT 0.835 4.155 1.005 5.440 ;
    END
END olrow_pfal__tielo_1
MACRO olrow_pfal__decap_4
    CLASS CORE SPACER ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.840 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 1.840 0.240 ;
        END
    END VGND
    PIN VPC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 1.840 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 1.840 5.680 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 1.840 0.170 ;
            RECT 0.000 5.270 1.840 5.610 ;
            RECT 0.375 0.000 0.545 1.110 ;
            RECT 0.375 1.875 0.545 4.845 ;
            RECT 1.475 0.420 1.645 3.565 ;
            RECT 1.475 4.155 1.645 5.440 ;
    END
END olrow_pfal__decap_4
MACRO olrow_pfal__tap_2
    CLASS CORE WELLTAP ;
    ORIGIN 0.000 0.000 ;
    SIZE 0.920 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 0.920 0.240 ;
        END
    END VGND
    PIN VPC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 0.920 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 0.920 5.680 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 0.920 0.170 ;
            RECT 0.000 5.270 0.920 5.610 ;
            RECT 0.375 0.000 0.545 0.825 ;
            RECT 0.375 4.615 0.545 5.440 ;
    END
END olrow_pfal__tap_2
MACRO olrow_pfal__fill_1
    CLASS CORE SPACER ;
    ORIGIN 0.000 0.000 ;
    SIZE 0.460 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 0.460 0.240 ;
        END
    END VGND
    PIN VPC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 0.460 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 0.460 5.680 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 0.460 0.170 ;
            RECT 0.000 5.270 0.460 5.610 ;
    END
END olrow_pfal__fill_1
MACRO olrow_pfal__fill_2
    CLASS CORE SPACER ;
    ORIGIN 0.000 0.000 ;
    SIZE 0.920 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 0.920 0.240 ;
        END
    END VGND
    PIN VPC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 0.920 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 0.920 5.680 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 0.920 0.170 ;
            RECT 0.000 5.270 0.920 5.610 ;
    END
END olrow_pfal__fill_2
END LIBRARY

