# regfile_8x8, written by doorport-tiler
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO regfile_8x8
    CLASS BLOCK  ;
    FOREIGN regfile_8x8  ;
    ORIGIN 0 0 ;
    SIZE 132.220 BY 63.875 ;
    PIN CLK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 2.820 0.600 3.080 ; 
        END 
    END CLK 
    PIN WE 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 131.220 14.145 132.220 14.515 ; 
        END 
    END WE 
    PIN WADDR[2] 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 131.220 5.755 132.220 6.125 ; 
        END 
    END WADDR[2] 
    PIN WADDR[1] 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 131.220 8.455 132.220 8.825 ; 
        END 
    END WADDR[1] 
    PIN WADDR[0] 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 131.220 11.445 132.220 11.815 ; 
        END 
    END WADDR[0] 
    PIN WDATA[7] 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 79.570 62.275 79.830 63.875 ; 
        END 
    END WDATA[7] 
    PIN WDATA[6] 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 74.310 62.275 74.570 63.875 ; 
        END 
    END WDATA[6] 
    PIN WDATA[5] 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 71.650 62.275 71.910 63.875 ; 
        END 
    END WDATA[5] 
    PIN WDATA[4] 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 66.390 62.275 66.650 63.875 ; 
        END 
    END WDATA[4] 
    PIN WDATA[3] 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 63.730 62.275 63.990 63.875 ; 
        END 
    END WDATA[3] 
    PIN WDATA[2] 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 58.470 62.275 58.730 63.875 ; 
        END 
    END WDATA[2] 
    PIN WDATA[1] 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 55.810 62.275 56.070 63.875 ; 
        END 
    END WDATA[1] 
    PIN WDATA[0] 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 50.550 62.275 50.810 63.875 ; 
        END 
    END WDATA[0] 
    PIN RADDR[2] 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 8.455 1.000 8.825 ; 
        END 
    END RADDR[2] 
    PIN RADDR[1] 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 11.445 1.000 11.815 ; 
        END 
    END RADDR[1] 
    PIN RADDR[0] 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 14.145 1.000 14.515 ; 
        END 
    END RADDR[0] 
    PIN RDATA[7] 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 79.515 0.000 79.775 8.280 ; 
        END 
    END RDATA[7] 
    PIN RDATA[6] 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 74.365 0.000 74.625 8.280 ; 
        END 
    END RDATA[6] 
    PIN RDATA[5] 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 71.595 0.000 71.855 8.280 ; 
        END 
    END RDATA[5] 
    PIN RDATA[4] 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 66.445 0.000 66.705 8.280 ; 
        END 
    END RDATA[4] 
    PIN RDATA[3] 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 63.675 0.000 63.935 8.280 ; 
        END 
    END RDATA[3] 
    PIN RDATA[2] 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 58.525 0.000 58.785 8.280 ; 
        END 
    END RDATA[2] 
    PIN RDATA[1] 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 55.755 0.000 56.015 8.280 ; 
        END 
    END RDATA[1] 
    PIN RDATA[0] 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 50.605 0.000 50.865 8.280 ; 
        END 
    END RDATA[0] 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 17.065 1.185 17.435 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 15.640 0.485 16.010 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.000 0.000 132.220 63.875 ; 
        LAYER met1 ;
            RECT 0.000 0.000 132.220 63.875 ; 
        LAYER met2 ;
            RECT 0.740 0.000 1.140 8.315 ; 
            RECT 1.140 0.000 1.325 16.925 ; 
            RECT 1.325 0.000 50.410 63.875 ; 
            RECT 50.410 0.000 50.465 62.135 ; 
            RECT 50.465 8.420 50.950 62.135 ; 
            RECT 50.950 8.420 51.005 63.875 ; 
            RECT 51.005 0.000 55.615 63.875 ; 
            RECT 55.615 8.420 55.670 63.875 ; 
            RECT 55.670 8.420 56.155 62.135 ; 
            RECT 56.155 0.000 56.210 62.135 ; 
            RECT 56.210 0.000 58.330 63.875 ; 
            RECT 58.330 0.000 58.385 62.135 ; 
            RECT 58.385 8.420 58.870 62.135 ; 
            RECT 58.870 8.420 58.925 63.875 ; 
            RECT 58.925 0.000 63.535 63.875 ; 
            RECT 63.535 8.420 63.590 63.875 ; 
            RECT 63.590 8.420 64.075 62.135 ; 
            RECT 64.075 0.000 64.130 62.135 ; 
            RECT 64.130 0.000 66.250 63.875 ; 
            RECT 66.250 0.000 66.305 62.135 ; 
            RECT 66.305 8.420 66.790 62.135 ; 
            RECT 66.790 8.420 66.845 63.875 ; 
            RECT 66.845 0.000 71.455 63.875 ; 
            RECT 71.455 8.420 71.510 63.875 ; 
            RECT 71.510 8.420 71.995 62.135 ; 
            RECT 71.995 0.000 72.050 62.135 ; 
            RECT 72.050 0.000 74.170 63.875 ; 
            RECT 74.170 0.000 74.225 62.135 ; 
            RECT 74.225 8.420 74.710 62.135 ; 
            RECT 74.710 8.420 74.765 63.875 ; 
            RECT 74.765 0.000 79.375 63.875 ; 
            RECT 79.375 8.420 79.430 63.875 ; 
            RECT 79.430 8.420 79.915 62.135 ; 
            RECT 79.915 0.000 79.970 62.135 ; 
            RECT 79.970 0.000 131.080 63.875 ; 
            RECT 131.080 14.655 132.220 63.875 ; 
        LAYER met3 ;
            RECT 0.050 1.585 132.170 62.285 ; 
        LAYER met4 ;
            RECT 0.000 1.935 132.220 17.450 ; 
    END 
END regfile_8x8 
END LIBRARY 

