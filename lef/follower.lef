VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO follower
  CLASS BLOCK ;
  FOREIGN follower ;
  ORIGIN 3.255 2.655 ;
  SIZE 42.830 BY 12.815 ;
  SYMMETRY X Y ;
  PIN in
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 20.000000 ;
    PORT
      LAYER met1 ;
        RECT 0.495 6.050 6.905 6.340 ;
        RECT 3.555 6.340 3.845 7.340 ;
        RECT 3.540 7.020 3.860 7.340 ;
      LAYER met2 ;
        RECT 3.540 7.020 3.860 7.340 ;
    END
  END in
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 11.200000 ;
    PORT
      LAYER met1 ;
        RECT -0.950 -0.350 8.350 -0.060 ;
        RECT -0.950 -0.350 -0.660 7.855 ;
        RECT 8.060 -0.350 8.350 7.855 ;
        RECT 8.060 -0.205 8.350 1.455 ;
        RECT 0.040 1.135 0.360 1.455 ;
        RECT 0.055 1.135 0.345 2.055 ;
        RECT 2.840 1.135 3.160 1.455 ;
        RECT 2.855 1.135 3.145 2.055 ;
        RECT 5.640 1.135 5.960 1.455 ;
        RECT 5.655 1.135 5.945 2.055 ;
        RECT 8.045 1.135 8.365 1.455 ;
        RECT 15.820 1.135 16.140 1.455 ;
        RECT 15.835 1.135 16.125 2.055 ;
        RECT 22.420 1.135 22.740 1.455 ;
        RECT 22.435 1.135 22.725 2.055 ;
        RECT 25.720 1.135 26.040 1.455 ;
        RECT 25.735 1.135 26.025 2.055 ;
        RECT 32.320 1.135 32.640 1.455 ;
        RECT 32.335 1.135 32.625 2.055 ;
        RECT 0.055 2.055 0.345 5.585 ;
        RECT 2.855 2.055 3.145 5.585 ;
        RECT 5.655 2.055 5.945 5.585 ;
        RECT 15.835 2.055 16.125 5.585 ;
        RECT 22.435 2.055 22.725 5.585 ;
        RECT 25.735 2.055 26.025 5.585 ;
        RECT 32.335 2.055 32.625 5.585 ;
        RECT -0.950 7.565 8.350 7.855 ;
      LAYER met2 ;
        RECT 0.040 1.135 32.640 1.455 ;
    END
  END out
  PIN bn
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 48.000000 ;
    ANTENNADIFFAREA 3.200000 ;
    PORT
      LAYER met1 ;
        RECT 19.120 0.165 19.440 0.485 ;
        RECT 19.135 0.165 19.425 2.055 ;
        RECT 29.020 0.165 29.340 0.485 ;
        RECT 29.035 0.165 29.325 2.055 ;
        RECT 19.135 2.055 19.425 5.585 ;
        RECT 29.035 2.055 29.325 5.585 ;
        RECT 16.315 6.050 18.045 6.340 ;
        RECT 19.615 6.050 21.345 6.340 ;
        RECT 22.915 6.050 24.645 6.340 ;
        RECT 26.215 6.050 27.945 6.340 ;
        RECT 29.515 6.050 31.245 6.340 ;
        RECT 32.815 6.050 34.545 6.340 ;
        RECT 17.035 6.340 17.325 6.855 ;
        RECT 20.335 6.340 20.625 6.855 ;
        RECT 23.635 6.340 23.925 6.855 ;
        RECT 26.935 6.340 27.225 6.855 ;
        RECT 30.235 6.340 30.525 6.855 ;
        RECT 33.535 6.340 33.825 6.855 ;
        RECT 17.020 6.535 17.340 6.855 ;
        RECT 20.320 6.535 20.640 6.855 ;
        RECT 23.620 6.535 23.940 6.855 ;
        RECT 26.920 6.535 27.240 6.855 ;
        RECT 30.220 6.535 30.540 6.855 ;
        RECT 33.520 6.535 33.840 6.855 ;
      LAYER met2 ;
        RECT 24.860 0.140 25.230 0.510 ;
        RECT 19.120 0.165 29.340 0.485 ;
        RECT 24.860 6.510 25.230 6.880 ;
        RECT 17.020 6.535 33.840 6.855 ;
      LAYER met3 ;
        RECT 24.860 0.140 25.230 6.880 ;
    END
  END bn
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    ANTENNADIFFAREA 4.800000 ;
    PORT
      LAYER met1 ;
        RECT -2.400 -1.800 9.800 -1.510 ;
        RECT -2.400 -1.800 -2.110 9.305 ;
        RECT 9.510 -1.800 9.800 9.305 ;
        RECT 9.510 -1.655 9.800 0.970 ;
        RECT 1.440 0.650 1.760 0.970 ;
        RECT 1.455 0.650 1.745 2.055 ;
        RECT 4.240 0.650 4.560 0.970 ;
        RECT 4.255 0.650 4.545 2.055 ;
        RECT 7.040 0.650 7.360 0.970 ;
        RECT 7.055 0.650 7.345 2.055 ;
        RECT 9.495 0.650 9.815 0.970 ;
        RECT 1.455 2.055 1.745 5.585 ;
        RECT 4.255 2.055 4.545 5.585 ;
        RECT 7.055 2.055 7.345 5.585 ;
        RECT -2.400 9.015 9.800 9.305 ;
      LAYER met2 ;
        RECT 1.440 0.650 9.815 0.970 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    ANTENNAGATEAREA 16.000000 ;
    ANTENNADIFFAREA 16.000000 ;
    PORT
      LAYER met1 ;
        RECT 11.530 -0.350 39.330 -0.060 ;
        RECT 11.530 -0.350 11.820 7.855 ;
        RECT 39.040 -0.350 39.330 7.855 ;
        RECT 12.535 -0.205 12.825 0.970 ;
        RECT 12.520 0.650 12.840 0.970 ;
        RECT 12.535 0.650 12.825 0.970 ;
        RECT 12.535 0.650 12.825 2.055 ;
        RECT 14.920 0.650 15.240 0.970 ;
        RECT 14.935 0.650 15.225 2.055 ;
        RECT 18.220 0.650 18.540 0.970 ;
        RECT 18.235 0.650 18.525 2.055 ;
        RECT 21.520 0.650 21.840 0.970 ;
        RECT 21.535 0.650 21.825 2.055 ;
        RECT 24.820 0.650 25.140 0.970 ;
        RECT 24.835 0.650 25.125 2.055 ;
        RECT 28.120 0.650 28.440 0.970 ;
        RECT 28.135 0.650 28.425 2.055 ;
        RECT 31.420 0.650 31.740 0.970 ;
        RECT 31.435 0.650 31.725 2.055 ;
        RECT 34.720 0.650 35.040 0.970 ;
        RECT 34.735 0.650 35.025 2.055 ;
        RECT 35.620 0.650 35.940 0.970 ;
        RECT 35.635 0.650 35.925 2.055 ;
        RECT 38.020 0.650 38.340 0.970 ;
        RECT 38.035 0.650 38.325 2.055 ;
        RECT 12.535 2.055 12.825 5.585 ;
        RECT 14.935 2.055 15.225 5.585 ;
        RECT 18.235 2.055 18.525 5.585 ;
        RECT 21.535 2.055 21.825 5.585 ;
        RECT 24.835 2.055 25.125 5.585 ;
        RECT 28.135 2.055 28.425 5.585 ;
        RECT 31.435 2.055 31.725 5.585 ;
        RECT 34.735 2.055 35.025 5.585 ;
        RECT 35.635 2.055 35.925 5.585 ;
        RECT 38.035 2.055 38.325 5.585 ;
        RECT 13.015 6.050 14.745 6.340 ;
        RECT 36.115 6.050 37.845 6.340 ;
        RECT 13.735 6.340 14.025 7.340 ;
        RECT 36.835 6.340 37.125 7.340 ;
        RECT 13.720 7.020 14.040 7.340 ;
        RECT 13.735 7.020 14.025 7.340 ;
        RECT 13.735 7.020 14.025 7.710 ;
        RECT 36.820 7.020 37.140 7.340 ;
        RECT 11.530 7.565 39.330 7.855 ;
      LAYER met2 ;
        RECT 24.190 0.625 24.560 0.995 ;
        RECT 12.520 0.650 38.340 0.970 ;
        RECT 24.190 6.995 24.560 7.365 ;
        RECT 13.720 7.020 37.140 7.340 ;
      LAYER met3 ;
        RECT 24.190 0.625 24.560 7.365 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT -2.420 -1.820 9.820 -1.490 ;
      RECT -2.420 -1.820 -2.090 9.325 ;
      RECT 9.490 -1.820 9.820 9.325 ;
      RECT -0.970 -0.370 8.370 -0.040 ;
      RECT -0.970 -0.370 -0.640 7.875 ;
      RECT 8.040 -0.370 8.370 7.875 ;
      RECT 11.510 -0.370 39.350 -0.040 ;
      RECT 11.510 -0.370 11.840 7.875 ;
      RECT 39.020 -0.370 39.350 7.875 ;
      RECT 0.035 2.035 0.365 5.605 ;
      RECT 1.435 2.035 1.765 5.605 ;
      RECT 2.835 2.035 3.165 5.605 ;
      RECT 4.235 2.035 4.565 5.605 ;
      RECT 5.635 2.035 5.965 5.605 ;
      RECT 7.035 2.035 7.365 5.605 ;
      RECT 12.515 2.035 12.845 5.605 ;
      RECT 14.915 2.035 15.245 5.605 ;
      RECT 15.815 2.035 16.145 5.605 ;
      RECT 18.215 2.035 18.545 5.605 ;
      RECT 19.115 2.035 19.445 5.605 ;
      RECT 21.515 2.035 21.845 5.605 ;
      RECT 22.415 2.035 22.745 5.605 ;
      RECT 24.815 2.035 25.145 5.605 ;
      RECT 25.715 2.035 26.045 5.605 ;
      RECT 28.115 2.035 28.445 5.605 ;
      RECT 29.015 2.035 29.345 5.605 ;
      RECT 31.415 2.035 31.745 5.605 ;
      RECT 32.315 2.035 32.645 5.605 ;
      RECT 34.715 2.035 35.045 5.605 ;
      RECT 35.615 2.035 35.945 5.605 ;
      RECT 38.015 2.035 38.345 5.605 ;
      RECT 0.475 6.030 6.925 6.360 ;
      RECT 12.995 6.030 14.765 6.360 ;
      RECT 16.295 6.030 18.065 6.360 ;
      RECT 19.595 6.030 21.365 6.360 ;
      RECT 22.895 6.030 24.665 6.360 ;
      RECT 26.195 6.030 27.965 6.360 ;
      RECT 29.495 6.030 31.265 6.360 ;
      RECT 32.795 6.030 34.565 6.360 ;
      RECT 36.095 6.030 37.865 6.360 ;
      RECT -0.970 7.545 8.370 7.875 ;
      RECT 11.510 7.545 39.350 7.875 ;
      RECT -2.420 8.995 9.820 9.325 ;
  END
END follower

END LIBRARY
