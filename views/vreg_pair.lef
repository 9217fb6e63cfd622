# written by pomgen from design/vreg.toml; make views rewrites it
VERSION 5.8 ; 
MACRO vreg_pair ; 
    CLASS BLOCK  ;
    FOREIGN vreg_pair 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 26.980 BY 15.190 ;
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
                RECT 6.535 3.085 6.765 12.015 ; 
                RECT 20.215 3.085 20.445 12.015 ; 
                RECT 6.505 13.200 20.475 13.430 ; 
        END 
    END DREF 
    PIN DFB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 11.095 3.085 11.325 12.015 ; 
                RECT 15.655 3.085 15.885 12.015 ; 
                RECT 11.065 13.770 15.915 14.000 ; 
        END 
    END DFB 
    PIN TAIL 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 4.255 3.085 4.485 12.015 ; 
                RECT 8.815 3.085 9.045 12.015 ; 
                RECT 13.375 3.085 13.605 12.015 ; 
                RECT 17.935 3.085 18.165 12.015 ; 
                RECT 22.495 3.085 22.725 12.015 ; 
                RECT 4.225 12.630 22.755 12.860 ; 
        END 
    END TAIL 
    PIN GND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 1.385 3.085 1.615 12.015 ; 
                RECT 3.665 3.085 3.895 12.015 ; 
                RECT 23.085 3.085 23.315 12.015 ; 
                RECT 25.365 3.085 25.595 12.015 ; 
                RECT 0.180 0.180 26.800 0.590 ; 
                RECT 0.180 14.600 26.800 15.010 ; 
                RECT 0.180 0.590 0.590 14.600 ; 
                RECT 26.390 0.590 26.800 14.600 ; 
        END 
    END GND 
    OBS 
        LAYER li1 ;
            RECT 0.000 0.000 26.980 15.190 ; 
    END 
END vreg_pair 
END LIBRARY 

