VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO attile_case
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 20.000 BY 10.000 ;
    SYMMETRY X Y ;
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 9.500 20.000 10.000 ;
        END
    END vdd
END attile_case
END LIBRARY
