# written by pomgen from design/vreg.toml; make views rewrites it
VERSION 5.8 ; 
MACRO vreg_mirror ; 
    CLASS BLOCK  ;
    FOREIGN vreg_mirror 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 82.590 BY 9.650 ;
    SYMMETRY X Y ;
    PIN DREF 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 11.815 3.270 12.045 5.720 ; 
                RECT 71.735 3.270 71.965 5.720 ; 
                RECT 1.910 6.370 71.995 6.600 ; 
                RECT 1.910 1.910 74.135 2.140 ; 
        END 
    END DREF 
    PIN DFB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 20.375 3.270 20.605 5.720 ; 
                RECT 63.175 3.270 63.405 5.720 ; 
                RECT 1.340 6.940 63.435 7.170 ; 
                RECT 1.340 1.340 65.575 1.570 ; 
        END 
    END DFB 
    PIN OUT 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 28.935 3.270 29.165 5.720 ; 
                RECT 54.615 3.270 54.845 5.720 ; 
                RECT 28.905 7.510 54.875 7.740 ; 
        END 
    END OUT 
    PIN NM 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 37.495 3.270 37.725 5.720 ; 
                RECT 46.055 3.270 46.285 5.720 ; 
                RECT 37.465 8.080 46.315 8.310 ; 
        END 
    END NM 
    PIN VIN 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 2.665 3.270 2.895 5.720 ; 
                RECT 6.945 3.270 7.175 5.720 ; 
                RECT 7.535 3.270 7.765 5.720 ; 
                RECT 16.095 3.270 16.325 5.720 ; 
                RECT 24.655 3.270 24.885 5.720 ; 
                RECT 33.215 3.270 33.445 5.720 ; 
                RECT 41.775 3.270 42.005 5.720 ; 
                RECT 50.335 3.270 50.565 5.720 ; 
                RECT 58.895 3.270 59.125 5.720 ; 
                RECT 67.455 3.270 67.685 5.720 ; 
                RECT 76.015 3.270 76.245 5.720 ; 
                RECT 76.605 3.270 76.835 5.720 ; 
                RECT 80.885 3.270 81.115 5.720 ; 
                RECT 0.330 0.330 82.260 0.740 ; 
                RECT 0.330 8.910 82.260 9.320 ; 
                RECT 0.330 0.740 0.740 8.910 ; 
                RECT 81.850 0.740 82.260 8.910 ; 
        END 
    END VIN 
    OBS 
        LAYER li1 ;
            RECT 0.000 0.000 82.590 9.650 ; 
    END 
END vreg_mirror 
END LIBRARY 

