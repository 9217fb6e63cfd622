# written by pomgen from design/vreg.toml; make views rewrites it
VERSION 5.8 ; 
MACRO vreg_mirror ; 
    CLASS BLOCK  ;
    FOREIGN vreg_mirror 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 46.590 BY 11.705 ;
    SYMMETRY X Y ;
    PIN DREF 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 7.815 3.220 8.045 7.830 ; 
                RECT 39.735 3.220 39.965 7.830 ; 
                RECT 1.910 8.425 39.995 8.655 ; 
                RECT 1.910 1.910 41.135 2.140 ; 
        END 
    END DREF 
    PIN DFB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 12.375 3.220 12.605 7.830 ; 
                RECT 35.175 3.220 35.405 7.830 ; 
                RECT 1.340 8.995 35.435 9.225 ; 
                RECT 1.340 1.340 36.575 1.570 ; 
        END 
    END DFB 
    PIN OUT 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 16.935 3.220 17.165 7.830 ; 
                RECT 30.615 3.220 30.845 7.830 ; 
                RECT 16.905 9.565 30.875 9.795 ; 
        END 
    END OUT 
    PIN NM 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 21.495 3.220 21.725 7.830 ; 
                RECT 26.055 3.220 26.285 7.830 ; 
                RECT 21.465 10.135 26.315 10.365 ; 
        END 
    END NM 
    PIN VIN 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 2.665 3.220 2.895 7.830 ; 
                RECT 4.945 3.220 5.175 7.830 ; 
                RECT 5.535 3.220 5.765 7.830 ; 
                RECT 10.095 3.220 10.325 7.830 ; 
                RECT 14.655 3.220 14.885 7.830 ; 
                RECT 19.215 3.220 19.445 7.830 ; 
                RECT 23.775 3.220 24.005 7.830 ; 
                RECT 28.335 3.220 28.565 7.830 ; 
                RECT 32.895 3.220 33.125 7.830 ; 
                RECT 37.455 3.220 37.685 7.830 ; 
                RECT 42.015 3.220 42.245 7.830 ; 
                RECT 42.605 3.220 42.835 7.830 ; 
                RECT 44.885 3.220 45.115 7.830 ; 
                RECT 0.330 0.330 46.260 0.740 ; 
                RECT 0.330 10.965 46.260 11.375 ; 
                RECT 0.330 0.740 0.740 10.965 ; 
                RECT 45.850 0.740 46.260 10.965 ; 
        END 
    END VIN 
    OBS 
        LAYER li1 ;
            RECT 0.000 0.000 46.590 11.705 ; 
    END 
END vreg_mirror 
END LIBRARY 

