# written by pomgen from design/vreg.toml; make views rewrites it
VERSION 5.8 ; 
MACRO vreg_pair ; 
    CLASS BLOCK  ;
    FOREIGN vreg_pair 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 26.980 BY 10.835 ;
    SYMMETRY X Y ;
    PIN REF 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 5.365 1.760 21.615 1.990 ; 
        END 
    END REF 
    PIN FB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 9.925 1.190 17.055 1.420 ; 
        END 
    END FB 
    PIN DREF 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 6.535 3.070 6.765 7.680 ; 
                RECT 20.215 3.070 20.445 7.680 ; 
                RECT 6.505 8.845 20.475 9.075 ; 
        END 
    END DREF 
    PIN DFB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 11.095 3.070 11.325 7.680 ; 
                RECT 15.655 3.070 15.885 7.680 ; 
                RECT 11.065 9.415 15.915 9.645 ; 
        END 
    END DFB 
    PIN TAIL 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 4.255 3.070 4.485 7.680 ; 
                RECT 8.815 3.070 9.045 7.680 ; 
                RECT 13.375 3.070 13.605 7.680 ; 
                RECT 17.935 3.070 18.165 7.680 ; 
                RECT 22.495 3.070 22.725 7.680 ; 
                RECT 4.225 8.275 22.755 8.505 ; 
        END 
    END TAIL 
    PIN GND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 1.385 3.070 1.615 7.680 ; 
                RECT 3.665 3.070 3.895 7.680 ; 
                RECT 23.085 3.070 23.315 7.680 ; 
                RECT 25.365 3.070 25.595 7.680 ; 
                RECT 0.180 0.180 26.800 0.590 ; 
                RECT 0.180 10.245 26.800 10.655 ; 
                RECT 0.180 0.590 0.590 10.245 ; 
                RECT 26.390 0.590 26.800 10.245 ; 
        END 
    END GND 
    OBS 
        LAYER li1 ;
            RECT 0.000 0.000 26.980 10.835 ; 
    END 
END vreg_pair 
END LIBRARY 

