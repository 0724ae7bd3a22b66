VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO follower
  CLASS BLOCK ;
  FOREIGN follower ;
  ORIGIN 3.255 3.655 ;
  SIZE 42.830 BY 11.260 ;
  SYMMETRY X Y ;
  PIN in
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 20.000000 ;
    PORT
      LAYER met1 ;
        RECT 3.540 4.215 3.860 4.535 ;
        RECT 0.495 4.230 6.905 4.520 ;
      LAYER met2 ;
        RECT 3.540 4.215 3.860 4.535 ;
        RECT 3.550 4.225 3.850 7.570 ;
    END
  END in
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 11.200000 ;
    PORT
      LAYER met1 ;
        RECT -0.950 -1.350 8.350 -1.060 ;
        RECT -0.950 -1.350 -0.660 5.300 ;
        RECT 3.555 -1.350 3.845 -0.300 ;
        RECT 8.060 -1.350 8.350 5.300 ;
        RECT 5.640 -0.605 5.960 -0.285 ;
        RECT 0.055 -0.590 5.945 -0.300 ;
        RECT 0.055 -0.590 0.345 0.380 ;
        RECT 2.855 -0.590 3.145 0.380 ;
        RECT 5.655 -0.590 5.945 0.380 ;
        RECT 0.055 0.235 0.345 3.765 ;
        RECT 2.855 0.235 3.145 3.765 ;
        RECT 5.655 0.235 5.945 3.765 ;
        RECT 18.235 0.235 18.525 3.765 ;
        RECT 24.835 0.235 25.125 3.765 ;
        RECT 28.135 0.235 28.425 3.765 ;
        RECT 34.735 0.235 35.025 3.765 ;
        RECT 18.220 1.840 18.540 2.160 ;
        RECT 24.820 1.840 25.140 2.160 ;
        RECT 28.120 1.840 28.440 2.160 ;
        RECT 34.720 1.840 35.040 2.160 ;
        RECT -0.950 5.010 8.350 5.300 ;
      LAYER met2 ;
        RECT 5.640 -0.605 5.960 -0.285 ;
        RECT 5.650 -0.595 11.120 -0.295 ;
        RECT 10.820 -0.595 11.120 2.150 ;
        RECT 18.220 1.840 18.540 2.160 ;
        RECT 24.820 1.840 25.140 2.160 ;
        RECT 28.120 1.840 28.440 2.160 ;
        RECT 34.720 1.840 35.040 2.160 ;
        RECT 10.820 1.850 18.530 2.150 ;
        RECT 18.230 1.850 35.030 2.150 ;
    END
  END out
  PIN bn
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 48.000000 ;
    ANTENNADIFFAREA 3.200000 ;
    PORT
      LAYER met1 ;
        RECT 21.535 0.235 21.825 3.765 ;
        RECT 31.435 0.235 31.725 3.765 ;
        RECT 21.535 3.620 21.825 4.520 ;
        RECT 31.435 3.620 31.725 4.520 ;
        RECT 17.020 4.215 17.340 4.535 ;
        RECT 20.320 4.215 20.640 4.535 ;
        RECT 23.620 4.215 23.940 4.535 ;
        RECT 26.920 4.215 27.240 4.535 ;
        RECT 30.220 4.215 30.540 4.535 ;
        RECT 33.520 4.215 33.840 4.535 ;
        RECT 16.315 4.230 18.045 4.520 ;
        RECT 19.615 4.230 21.345 4.520 ;
        RECT 21.200 4.230 21.825 4.520 ;
        RECT 22.915 4.230 24.645 4.520 ;
        RECT 26.215 4.230 27.945 4.520 ;
        RECT 29.515 4.230 31.245 4.520 ;
        RECT 31.100 4.230 31.725 4.520 ;
        RECT 32.815 4.230 34.545 4.520 ;
      LAYER met2 ;
        RECT 17.020 4.215 17.340 4.535 ;
        RECT 20.320 4.215 20.640 4.535 ;
        RECT 23.620 4.215 23.940 4.535 ;
        RECT 26.920 4.215 27.240 4.535 ;
        RECT 30.220 4.215 30.540 4.535 ;
        RECT 33.520 4.215 33.840 4.535 ;
        RECT 17.030 4.225 33.830 4.525 ;
        RECT 25.150 4.225 25.450 5.510 ;
    END
  END bn
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    ANTENNADIFFAREA 4.800000 ;
    PORT
      LAYER met1 ;
        RECT -2.400 -2.800 9.800 -2.510 ;
        RECT -2.400 -2.800 -2.110 6.750 ;
        RECT 9.510 -2.800 9.800 6.750 ;
        RECT 1.455 0.235 1.745 3.765 ;
        RECT 4.255 0.235 4.545 3.765 ;
        RECT 7.055 0.235 7.345 3.765 ;
        RECT -2.415 1.840 -2.095 2.160 ;
        RECT 1.440 1.840 1.760 2.160 ;
        RECT 4.240 1.840 4.560 2.160 ;
        RECT 7.040 1.840 7.360 2.160 ;
        RECT -2.400 6.460 9.800 6.750 ;
      LAYER met2 ;
        RECT -2.415 1.840 -2.095 2.160 ;
        RECT 1.440 1.840 1.760 2.160 ;
        RECT 4.240 1.840 4.560 2.160 ;
        RECT 7.040 1.840 7.360 2.160 ;
        RECT -2.405 1.850 7.350 2.150 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    ANTENNAGATEAREA 16.000000 ;
    ANTENNADIFFAREA 16.000000 ;
    PORT
      LAYER met1 ;
        RECT 11.530 -0.950 39.330 -0.660 ;
        RECT 11.530 -0.950 11.820 5.300 ;
        RECT 12.535 -0.950 12.825 0.380 ;
        RECT 14.935 -0.950 15.225 0.380 ;
        RECT 15.835 -0.950 16.125 0.380 ;
        RECT 19.135 -0.950 19.425 0.380 ;
        RECT 22.435 -0.950 22.725 0.380 ;
        RECT 25.735 -0.950 26.025 0.380 ;
        RECT 29.035 -0.950 29.325 0.380 ;
        RECT 32.335 -0.950 32.625 0.380 ;
        RECT 35.635 -0.950 35.925 0.380 ;
        RECT 38.035 -0.950 38.325 0.380 ;
        RECT 39.040 -0.950 39.330 5.300 ;
        RECT 12.535 0.235 12.825 3.765 ;
        RECT 14.935 0.235 15.225 3.765 ;
        RECT 15.835 0.235 16.125 3.765 ;
        RECT 19.135 0.235 19.425 3.765 ;
        RECT 22.435 0.235 22.725 3.765 ;
        RECT 25.735 0.235 26.025 3.765 ;
        RECT 29.035 0.235 29.325 3.765 ;
        RECT 32.335 0.235 32.625 3.765 ;
        RECT 35.635 0.235 35.925 3.765 ;
        RECT 38.035 0.235 38.325 3.765 ;
        RECT 13.015 4.230 14.745 4.520 ;
        RECT 13.735 4.230 14.025 5.300 ;
        RECT 36.115 4.230 37.845 4.520 ;
        RECT 36.835 4.230 37.125 5.300 ;
        RECT 11.530 5.010 39.330 5.300 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT -2.420 -2.820 9.820 -2.490 ;
      RECT -2.420 -2.820 -2.090 6.770 ;
      RECT 9.490 -2.820 9.820 6.770 ;
      RECT -0.970 -1.370 8.370 -1.040 ;
      RECT -0.970 -1.370 -0.640 5.320 ;
      RECT 8.040 -1.370 8.370 5.320 ;
      RECT 11.510 -0.970 39.350 -0.640 ;
      RECT 11.510 -0.970 11.840 5.320 ;
      RECT 39.020 -0.970 39.350 5.320 ;
      RECT 0.035 0.215 0.365 3.785 ;
      RECT 1.435 0.215 1.765 3.785 ;
      RECT 2.835 0.215 3.165 3.785 ;
      RECT 4.235 0.215 4.565 3.785 ;
      RECT 5.635 0.215 5.965 3.785 ;
      RECT 7.035 0.215 7.365 3.785 ;
      RECT 12.515 0.215 12.845 3.785 ;
      RECT 14.915 0.215 15.245 3.785 ;
      RECT 15.815 0.215 16.145 3.785 ;
      RECT 18.215 0.215 18.545 3.785 ;
      RECT 19.115 0.215 19.445 3.785 ;
      RECT 21.515 0.215 21.845 3.785 ;
      RECT 22.415 0.215 22.745 3.785 ;
      RECT 24.815 0.215 25.145 3.785 ;
      RECT 25.715 0.215 26.045 3.785 ;
      RECT 28.115 0.215 28.445 3.785 ;
      RECT 29.015 0.215 29.345 3.785 ;
      RECT 31.415 0.215 31.745 3.785 ;
      RECT 32.315 0.215 32.645 3.785 ;
      RECT 34.715 0.215 35.045 3.785 ;
      RECT 35.615 0.215 35.945 3.785 ;
      RECT 38.015 0.215 38.345 3.785 ;
      RECT 0.475 4.210 6.925 4.540 ;
      RECT 12.995 4.210 14.765 4.540 ;
      RECT 16.295 4.210 18.065 4.540 ;
      RECT 19.595 4.210 21.365 4.540 ;
      RECT 22.895 4.210 24.665 4.540 ;
      RECT 26.195 4.210 27.965 4.540 ;
      RECT 29.495 4.210 31.265 4.540 ;
      RECT 32.795 4.210 34.565 4.540 ;
      RECT 36.095 4.210 37.865 4.540 ;
      RECT -0.970 4.990 8.370 5.320 ;
      RECT 11.510 4.990 39.350 5.320 ;
      RECT -2.420 6.440 9.820 6.770 ;
  END
END follower

END LIBRARY
