# written by pomgen from design/vreg.toml; make views rewrites it
VERSION 5.8 ; 
MACRO vreg_pair ; 
    CLASS BLOCK  ;
    FOREIGN vreg_pair 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 26.980 BY 14.485 ;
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
                RECT 6.535 3.095 6.765 11.305 ; 
                RECT 20.215 3.095 20.445 11.305 ; 
                RECT 6.505 12.495 20.475 12.725 ; 
        END 
    END DREF 
    PIN DFB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 11.095 3.095 11.325 11.305 ; 
                RECT 15.655 3.095 15.885 11.305 ; 
                RECT 11.065 13.065 15.915 13.295 ; 
        END 
    END DFB 
    PIN TAIL 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 4.255 3.095 4.485 11.305 ; 
                RECT 8.815 3.095 9.045 11.305 ; 
                RECT 13.375 3.095 13.605 11.305 ; 
                RECT 17.935 3.095 18.165 11.305 ; 
                RECT 22.495 3.095 22.725 11.305 ; 
                RECT 4.225 11.925 22.755 12.155 ; 
        END 
    END TAIL 
    PIN GND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 1.385 3.095 1.615 11.305 ; 
                RECT 3.665 3.095 3.895 11.305 ; 
                RECT 23.085 3.095 23.315 11.305 ; 
                RECT 25.365 3.095 25.595 11.305 ; 
                RECT 0.180 0.180 26.800 0.590 ; 
                RECT 0.180 13.895 26.800 14.305 ; 
                RECT 0.180 0.590 0.590 13.895 ; 
                RECT 26.390 0.590 26.800 13.895 ; 
        END 
    END GND 
    OBS 
        LAYER li1 ;
            RECT 0.000 0.000 26.980 14.485 ; 
    END 
END vreg_pair 
END LIBRARY 

