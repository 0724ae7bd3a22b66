VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO folded_cascode
  CLASS BLOCK ;
  FOREIGN folded_cascode ;
  ORIGIN 0.925 0.185 ;
  SIZE 59.165 BY 70.425 ;
  SYMMETRY X Y ;
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 64.000000 ;
    PORT
      LAYER met1 ;
        RECT 8.905 29.255 10.635 29.545 ;
        RECT 12.205 29.255 13.935 29.545 ;
        RECT 22.105 29.255 23.835 29.545 ;
        RECT 25.405 29.255 27.135 29.545 ;
        RECT 9.625 29.545 9.915 30.060 ;
        RECT 12.925 29.545 13.215 30.060 ;
        RECT 22.825 29.545 23.115 30.060 ;
        RECT 26.125 29.545 26.415 30.060 ;
        RECT 9.610 29.740 9.930 30.060 ;
        RECT 12.910 29.740 13.230 30.060 ;
        RECT 22.810 29.740 23.130 30.060 ;
        RECT 26.110 29.740 26.430 30.060 ;
        RECT 5.605 36.595 7.335 36.885 ;
        RECT 15.505 36.595 17.235 36.885 ;
        RECT 18.805 36.595 20.535 36.885 ;
        RECT 28.705 36.595 30.435 36.885 ;
        RECT 6.325 36.885 6.615 37.885 ;
        RECT 16.225 36.885 16.515 37.885 ;
        RECT 19.525 36.885 19.815 37.885 ;
        RECT 29.425 36.885 29.715 37.885 ;
        RECT 6.310 37.565 6.630 37.885 ;
        RECT 16.210 37.565 16.530 37.885 ;
        RECT 19.510 37.565 19.830 37.885 ;
        RECT 29.410 37.565 29.730 37.885 ;
      LAYER met2 ;
        RECT 16.750 29.715 17.120 30.085 ;
        RECT 9.610 29.740 26.430 30.060 ;
        RECT 16.750 37.540 17.120 37.910 ;
        RECT 6.310 37.565 29.730 37.885 ;
      LAYER met3 ;
        RECT 16.750 29.715 17.120 37.910 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 64.000000 ;
    PORT
      LAYER met1 ;
        RECT 5.605 29.255 7.335 29.545 ;
        RECT 15.505 29.255 17.235 29.545 ;
        RECT 18.805 29.255 20.535 29.545 ;
        RECT 28.705 29.255 30.435 29.545 ;
        RECT 6.325 29.545 6.615 31.030 ;
        RECT 16.225 29.545 16.515 31.030 ;
        RECT 19.525 29.545 19.815 31.030 ;
        RECT 29.425 29.545 29.715 31.030 ;
        RECT 6.310 30.710 6.630 31.030 ;
        RECT 16.210 30.710 16.530 31.030 ;
        RECT 19.510 30.710 19.830 31.030 ;
        RECT 29.410 30.710 29.730 31.030 ;
        RECT 8.905 36.595 10.635 36.885 ;
        RECT 12.205 36.595 13.935 36.885 ;
        RECT 22.105 36.595 23.835 36.885 ;
        RECT 25.405 36.595 27.135 36.885 ;
        RECT 9.625 36.885 9.915 37.400 ;
        RECT 12.925 36.885 13.215 37.400 ;
        RECT 22.825 36.885 23.115 37.400 ;
        RECT 26.125 36.885 26.415 37.400 ;
        RECT 9.610 37.080 9.930 37.400 ;
        RECT 12.910 37.080 13.230 37.400 ;
        RECT 22.810 37.080 23.130 37.400 ;
        RECT 26.110 37.080 26.430 37.400 ;
      LAYER met2 ;
        RECT 18.760 30.685 19.130 31.055 ;
        RECT 6.310 30.710 29.730 31.030 ;
        RECT 18.760 37.055 19.130 37.425 ;
        RECT 9.610 37.080 26.430 37.400 ;
      LAYER met3 ;
        RECT 18.760 30.685 19.130 37.425 ;
    END
  END inn
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.200000 ;
    PORT
      LAYER met1 ;
        RECT 20.540 0.575 20.860 0.895 ;
        RECT 20.555 0.575 20.845 2.950 ;
        RECT 20.555 2.950 20.845 6.480 ;
        RECT 29.840 54.150 30.160 54.470 ;
        RECT 29.855 54.150 30.145 56.525 ;
        RECT 29.855 56.525 30.145 60.055 ;
      LAYER met2 ;
        RECT 25.460 0.550 25.830 0.920 ;
        RECT 20.540 0.575 25.830 0.895 ;
        RECT 25.460 54.125 25.830 54.495 ;
        RECT 25.460 54.150 30.160 54.470 ;
      LAYER met3 ;
        RECT 25.460 0.550 25.830 54.495 ;
        RECT 25.455 33.845 25.835 34.225 ;
    END
  END out
  PIN bp
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 128.000000 ;
    ANTENNADIFFAREA 3.200000 ;
    PORT
      LAYER met1 ;
        RECT 19.240 61.005 19.560 61.325 ;
        RECT 19.255 61.005 19.545 63.865 ;
        RECT 37.840 61.005 38.160 61.325 ;
        RECT 37.855 61.005 38.145 63.865 ;
        RECT 19.255 63.865 19.545 67.395 ;
        RECT 37.855 63.865 38.145 67.395 ;
        RECT 10.375 67.860 18.225 68.150 ;
        RECT 19.675 67.860 27.525 68.150 ;
        RECT 28.975 67.860 36.825 68.150 ;
        RECT 38.275 67.860 46.125 68.150 ;
        RECT 14.155 68.150 14.445 68.665 ;
        RECT 23.455 68.150 23.745 68.665 ;
        RECT 32.755 68.150 33.045 68.665 ;
        RECT 42.055 68.150 42.345 68.665 ;
        RECT 14.140 68.345 14.460 68.665 ;
        RECT 23.440 68.345 23.760 68.665 ;
        RECT 32.740 68.345 33.060 68.665 ;
        RECT 42.040 68.345 42.360 68.665 ;
      LAYER met2 ;
        RECT 28.140 60.980 28.510 61.350 ;
        RECT 19.240 61.005 38.160 61.325 ;
        RECT 28.140 68.320 28.510 68.690 ;
        RECT 14.140 68.345 42.360 68.665 ;
      LAYER met3 ;
        RECT 28.140 60.980 28.510 68.690 ;
    END
  END bp
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    ANTENNAGATEAREA 160.000000 ;
    ANTENNADIFFAREA 30.400000 ;
    PORT
      LAYER met1 ;
        RECT -0.350 47.265 56.850 47.555 ;
        RECT -0.350 47.265 -0.060 69.665 ;
        RECT 56.560 47.265 56.850 69.665 ;
        RECT 0.655 47.410 0.945 49.070 ;
        RECT 0.640 48.750 0.960 49.070 ;
        RECT 0.655 48.750 0.945 49.070 ;
        RECT 0.655 48.750 0.945 49.670 ;
        RECT 9.040 48.750 9.360 49.070 ;
        RECT 9.055 48.750 9.345 49.670 ;
        RECT 46.240 48.750 46.560 49.070 ;
        RECT 46.255 48.750 46.545 49.670 ;
        RECT 47.140 48.750 47.460 49.070 ;
        RECT 47.155 48.750 47.445 49.670 ;
        RECT 55.540 48.750 55.860 49.070 ;
        RECT 55.555 48.750 55.845 49.670 ;
        RECT 0.655 49.670 0.945 53.200 ;
        RECT 9.055 49.670 9.345 53.200 ;
        RECT 46.255 49.670 46.545 53.200 ;
        RECT 47.155 49.670 47.445 53.200 ;
        RECT 55.555 49.670 55.845 53.200 ;
        RECT 1.075 53.665 8.925 53.955 ;
        RECT 47.575 53.665 55.425 53.955 ;
        RECT 4.855 53.955 5.145 55.925 ;
        RECT 51.355 53.955 51.645 55.925 ;
        RECT 0.640 55.605 0.960 55.925 ;
        RECT 0.655 55.605 0.945 56.525 ;
        RECT 4.840 55.605 5.160 55.925 ;
        RECT 4.855 55.605 5.345 55.925 ;
        RECT 5.040 55.605 5.360 55.925 ;
        RECT 5.055 55.605 5.345 56.525 ;
        RECT 19.640 55.605 19.960 55.925 ;
        RECT 19.655 55.605 19.945 56.525 ;
        RECT 28.940 55.605 29.260 55.925 ;
        RECT 28.955 55.605 29.245 56.525 ;
        RECT 35.140 55.605 35.460 55.925 ;
        RECT 35.155 55.605 35.445 56.525 ;
        RECT 39.540 55.605 39.860 55.925 ;
        RECT 39.555 55.605 39.845 56.525 ;
        RECT 51.340 55.605 51.660 55.925 ;
        RECT 0.655 56.525 0.945 60.055 ;
        RECT 5.055 56.525 5.345 60.055 ;
        RECT 19.655 56.525 19.945 60.055 ;
        RECT 28.955 56.525 29.245 60.055 ;
        RECT 35.155 56.525 35.445 60.055 ;
        RECT 39.555 56.525 39.845 60.055 ;
        RECT 1.055 60.520 4.945 60.810 ;
        RECT 35.555 60.520 39.445 60.810 ;
        RECT 2.855 60.810 3.145 63.265 ;
        RECT 37.355 60.810 37.645 63.265 ;
        RECT 0.640 62.945 0.960 63.265 ;
        RECT 0.655 62.945 0.945 63.865 ;
        RECT 2.840 62.945 3.160 63.265 ;
        RECT 9.040 62.945 9.360 63.265 ;
        RECT 9.055 62.945 9.345 63.865 ;
        RECT 18.340 62.945 18.660 63.265 ;
        RECT 18.355 62.945 18.645 63.865 ;
        RECT 27.640 62.945 27.960 63.265 ;
        RECT 27.655 62.945 27.945 63.865 ;
        RECT 36.940 62.945 37.260 63.265 ;
        RECT 36.955 62.945 37.645 63.265 ;
        RECT 36.955 62.945 37.245 63.865 ;
        RECT 37.340 62.945 37.660 63.265 ;
        RECT 46.240 62.945 46.560 63.265 ;
        RECT 46.255 62.945 46.545 63.865 ;
        RECT 47.140 62.945 47.460 63.265 ;
        RECT 47.155 62.945 47.445 63.865 ;
        RECT 55.540 62.945 55.860 63.265 ;
        RECT 55.555 62.945 55.845 63.865 ;
        RECT 0.655 63.865 0.945 67.395 ;
        RECT 9.055 63.865 9.345 67.395 ;
        RECT 18.355 63.865 18.645 67.395 ;
        RECT 27.655 63.865 27.945 67.395 ;
        RECT 36.955 63.865 37.245 67.395 ;
        RECT 46.255 63.865 46.545 67.395 ;
        RECT 47.155 63.865 47.445 67.395 ;
        RECT 55.555 63.865 55.845 67.395 ;
        RECT 1.075 67.860 8.925 68.150 ;
        RECT 47.575 67.860 55.425 68.150 ;
        RECT 4.855 68.150 5.145 69.150 ;
        RECT 51.355 68.150 51.645 69.150 ;
        RECT 4.840 68.830 5.160 69.150 ;
        RECT 4.855 68.830 5.145 69.150 ;
        RECT 4.855 68.830 5.145 69.520 ;
        RECT 51.340 68.830 51.660 69.150 ;
        RECT -0.350 69.375 56.850 69.665 ;
      LAYER met2 ;
        RECT 26.130 48.725 26.500 49.095 ;
        RECT 0.640 48.750 55.860 49.070 ;
        RECT 26.130 55.580 26.500 55.950 ;
        RECT 0.640 55.605 51.660 55.925 ;
        RECT 26.130 62.920 26.500 63.290 ;
        RECT 0.640 62.945 55.860 63.265 ;
        RECT 26.130 68.805 26.500 69.175 ;
        RECT 4.840 68.830 51.660 69.150 ;
      LAYER met3 ;
        RECT 26.130 48.725 26.500 69.175 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    ANTENNAGATEAREA 160.000000 ;
    ANTENNADIFFAREA 25.600000 ;
    PORT
      LAYER met1 ;
        RECT -0.350 0.060 57.995 0.350 ;
        RECT -0.350 0.060 -0.060 21.975 ;
        RECT 57.705 0.060 57.995 21.975 ;
        RECT 0.655 0.205 0.945 2.350 ;
        RECT 0.640 2.030 0.960 2.350 ;
        RECT 0.655 2.030 0.945 2.350 ;
        RECT 0.655 2.030 0.945 2.950 ;
        RECT 5.040 2.030 5.360 2.350 ;
        RECT 5.055 2.030 5.345 2.950 ;
        RECT 25.840 2.030 26.160 2.350 ;
        RECT 25.855 2.030 26.145 2.950 ;
        RECT 30.240 2.030 30.560 2.350 ;
        RECT 30.255 2.030 30.545 2.950 ;
        RECT 0.655 2.950 0.945 6.480 ;
        RECT 5.055 2.950 5.345 6.480 ;
        RECT 25.855 2.950 26.145 6.480 ;
        RECT 30.255 2.950 30.545 6.480 ;
        RECT 1.055 6.945 4.945 7.235 ;
        RECT 26.255 6.945 30.145 7.235 ;
        RECT 2.855 7.235 3.145 8.720 ;
        RECT 28.115 7.235 28.405 8.720 ;
        RECT 0.640 8.400 0.960 8.720 ;
        RECT 0.655 8.400 0.945 9.320 ;
        RECT 2.840 8.400 3.160 8.720 ;
        RECT 9.040 8.400 9.360 8.720 ;
        RECT 9.055 8.400 9.345 9.320 ;
        RECT 26.740 8.400 27.060 8.720 ;
        RECT 26.755 8.400 27.045 9.320 ;
        RECT 28.100 8.400 28.420 8.720 ;
        RECT 44.440 8.400 44.760 8.720 ;
        RECT 44.455 8.400 44.745 9.320 ;
        RECT 45.340 8.400 45.660 8.720 ;
        RECT 45.355 8.400 45.645 9.320 ;
        RECT 53.740 8.400 54.060 8.720 ;
        RECT 53.755 8.400 54.045 9.320 ;
        RECT 0.655 9.320 0.945 12.850 ;
        RECT 9.055 9.320 9.345 12.850 ;
        RECT 26.755 9.320 27.045 12.850 ;
        RECT 44.455 9.320 44.745 12.850 ;
        RECT 45.355 9.320 45.645 12.850 ;
        RECT 53.755 9.320 54.045 12.850 ;
        RECT 1.075 13.315 8.925 13.605 ;
        RECT 45.775 13.315 53.625 13.605 ;
        RECT 4.855 13.605 5.145 15.575 ;
        RECT 49.555 13.605 49.845 15.575 ;
        RECT 0.640 15.255 0.960 15.575 ;
        RECT 0.655 15.255 0.945 16.175 ;
        RECT 4.840 15.255 5.160 15.575 ;
        RECT 9.040 15.255 9.360 15.575 ;
        RECT 9.055 15.255 9.345 16.175 ;
        RECT 36.940 15.255 37.260 15.575 ;
        RECT 36.955 15.255 37.245 16.175 ;
        RECT 46.240 15.255 46.560 15.575 ;
        RECT 46.255 15.255 46.545 16.175 ;
        RECT 47.140 15.255 47.460 15.575 ;
        RECT 47.155 15.255 47.445 16.175 ;
        RECT 49.540 15.255 49.860 15.575 ;
        RECT 55.540 15.255 55.860 15.575 ;
        RECT 55.555 15.255 55.845 16.175 ;
        RECT 0.655 16.175 0.945 19.705 ;
        RECT 9.055 16.175 9.345 19.705 ;
        RECT 36.955 16.175 37.245 19.705 ;
        RECT 46.255 16.175 46.545 19.705 ;
        RECT 47.155 16.175 47.445 19.705 ;
        RECT 55.555 16.175 55.845 19.705 ;
        RECT 1.075 20.170 8.925 20.460 ;
        RECT 47.575 20.170 55.425 20.460 ;
        RECT 4.855 20.460 5.145 21.460 ;
        RECT 51.355 20.460 51.645 21.460 ;
        RECT 4.840 21.140 5.160 21.460 ;
        RECT 4.855 21.140 5.145 21.460 ;
        RECT 4.855 21.140 5.145 21.830 ;
        RECT 51.340 21.140 51.660 21.460 ;
        RECT -0.350 21.685 57.995 21.975 ;
        RECT -0.350 21.685 -0.060 46.385 ;
        RECT 57.705 21.685 57.995 46.385 ;
        RECT 57.690 24.215 58.010 24.535 ;
        RECT 57.690 24.675 58.010 24.995 ;
        RECT 57.690 25.135 58.010 25.455 ;
        RECT 57.690 25.595 58.010 25.915 ;
        RECT 57.690 26.055 58.010 26.375 ;
        RECT 57.690 26.515 58.010 26.835 ;
        RECT 57.690 26.975 58.010 27.295 ;
        RECT 57.690 27.435 58.010 27.755 ;
        RECT 57.690 27.895 58.010 28.215 ;
        RECT 57.690 28.355 58.010 28.675 ;
        RECT 57.690 28.815 58.010 29.135 ;
        RECT 57.690 29.275 58.010 29.595 ;
        RECT 57.690 29.735 58.010 30.055 ;
        RECT 57.690 30.195 58.010 30.515 ;
        RECT 57.690 30.655 58.010 30.975 ;
        RECT 57.690 31.115 58.010 31.435 ;
        RECT 57.690 31.575 58.010 31.895 ;
        RECT 57.690 32.035 58.010 32.355 ;
        RECT 57.690 32.495 58.010 32.815 ;
        RECT 57.690 32.955 58.010 33.275 ;
        RECT 57.690 33.415 58.010 33.735 ;
        RECT 57.690 33.875 58.010 34.195 ;
        RECT 57.690 34.335 58.010 34.655 ;
        RECT 57.690 34.795 58.010 35.115 ;
        RECT 57.690 35.255 58.010 35.575 ;
        RECT 57.690 35.715 58.010 36.035 ;
        RECT 57.690 36.175 58.010 36.495 ;
        RECT 57.690 36.635 58.010 36.955 ;
        RECT 57.690 37.095 58.010 37.415 ;
        RECT 57.690 37.555 58.010 37.875 ;
        RECT 57.690 38.015 58.010 38.335 ;
        RECT 57.690 38.475 58.010 38.795 ;
        RECT 57.690 38.935 58.010 39.255 ;
        RECT 57.690 39.395 58.010 39.715 ;
        RECT 57.690 39.855 58.010 40.175 ;
        RECT 57.690 40.315 58.010 40.635 ;
        RECT 57.690 40.775 58.010 41.095 ;
        RECT 57.690 41.235 58.010 41.555 ;
        RECT 57.690 41.695 58.010 42.015 ;
        RECT 57.690 42.155 58.010 42.475 ;
        RECT 57.690 42.615 58.010 42.935 ;
        RECT 57.690 43.075 58.010 43.395 ;
        RECT 57.690 43.535 58.010 43.855 ;
        RECT -0.350 46.095 57.995 46.385 ;
      LAYER met2 ;
        RECT 24.120 2.005 24.490 2.375 ;
        RECT 0.640 2.030 30.560 2.350 ;
        RECT 24.120 8.375 24.490 8.745 ;
        RECT 0.640 8.400 54.060 8.720 ;
        RECT 24.120 15.230 24.490 15.600 ;
        RECT 0.640 15.255 55.860 15.575 ;
        RECT 24.120 21.115 24.490 21.485 ;
        RECT 4.840 21.140 51.660 21.460 ;
        RECT 57.665 24.050 58.035 44.020 ;
        RECT 57.690 24.215 58.010 24.535 ;
        RECT 57.690 24.675 58.010 24.995 ;
        RECT 57.690 25.135 58.010 25.455 ;
        RECT 57.690 25.595 58.010 25.915 ;
        RECT 57.690 26.055 58.010 26.375 ;
        RECT 57.690 26.515 58.010 26.835 ;
        RECT 57.690 26.975 58.010 27.295 ;
        RECT 57.690 27.435 58.010 27.755 ;
        RECT 57.690 27.895 58.010 28.215 ;
        RECT 57.690 28.355 58.010 28.675 ;
        RECT 57.690 28.815 58.010 29.135 ;
        RECT 57.690 29.275 58.010 29.595 ;
        RECT 57.690 29.735 58.010 30.055 ;
        RECT 57.690 30.195 58.010 30.515 ;
        RECT 57.690 30.655 58.010 30.975 ;
        RECT 57.690 31.115 58.010 31.435 ;
        RECT 57.690 31.575 58.010 31.895 ;
        RECT 57.690 32.035 58.010 32.355 ;
        RECT 57.690 32.495 58.010 32.815 ;
        RECT 57.690 32.955 58.010 33.275 ;
        RECT 57.690 33.415 58.010 33.735 ;
        RECT 57.690 33.875 58.010 34.195 ;
        RECT 57.690 34.335 58.010 34.655 ;
        RECT 57.690 34.795 58.010 35.115 ;
        RECT 57.690 35.255 58.010 35.575 ;
        RECT 57.690 35.715 58.010 36.035 ;
        RECT 57.690 36.175 58.010 36.495 ;
        RECT 57.690 36.635 58.010 36.955 ;
        RECT 57.690 37.095 58.010 37.415 ;
        RECT 57.690 37.555 58.010 37.875 ;
        RECT 57.690 38.015 58.010 38.335 ;
        RECT 57.690 38.475 58.010 38.795 ;
        RECT 57.690 38.935 58.010 39.255 ;
        RECT 57.690 39.395 58.010 39.715 ;
        RECT 57.690 39.855 58.010 40.175 ;
        RECT 57.690 40.315 58.010 40.635 ;
        RECT 57.690 40.775 58.010 41.095 ;
        RECT 57.690 41.235 58.010 41.555 ;
        RECT 57.690 41.695 58.010 42.015 ;
        RECT 57.690 42.155 58.010 42.475 ;
        RECT 57.690 42.615 58.010 42.935 ;
        RECT 57.690 43.075 58.010 43.395 ;
        RECT 57.690 43.535 58.010 43.855 ;
      LAYER met3 ;
        RECT 24.120 2.005 24.490 21.485 ;
        RECT 37.470 23.895 58.035 44.175 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT -0.370 0.040 58.015 0.370 ;
      RECT -0.370 0.040 -0.040 21.995 ;
      RECT 57.685 0.040 58.015 21.995 ;
      RECT 0.635 2.930 0.965 6.500 ;
      RECT 5.035 2.930 5.365 6.500 ;
      RECT 5.935 2.930 6.265 6.500 ;
      RECT 10.335 2.930 10.665 6.500 ;
      RECT 11.235 2.930 11.565 6.500 ;
      RECT 19.635 2.930 19.965 6.500 ;
      RECT 20.535 2.930 20.865 6.500 ;
      RECT 24.935 2.930 25.265 6.500 ;
      RECT 25.835 2.930 26.165 6.500 ;
      RECT 30.235 2.930 30.565 6.500 ;
      RECT 1.035 6.925 4.965 7.255 ;
      RECT 6.335 6.925 10.265 7.255 ;
      RECT 11.655 6.925 19.545 7.255 ;
      RECT 20.935 6.925 24.865 7.255 ;
      RECT 26.235 6.925 30.165 7.255 ;
      RECT 0.635 9.300 0.965 12.870 ;
      RECT 9.035 9.300 9.365 12.870 ;
      RECT 9.935 9.300 10.265 12.870 ;
      RECT 18.335 9.300 18.665 12.870 ;
      RECT 26.735 9.300 27.065 12.870 ;
      RECT 27.635 9.300 27.965 12.870 ;
      RECT 36.035 9.300 36.365 12.870 ;
      RECT 44.435 9.300 44.765 12.870 ;
      RECT 45.335 9.300 45.665 12.870 ;
      RECT 53.735 9.300 54.065 12.870 ;
      RECT 1.055 13.295 8.945 13.625 ;
      RECT 10.415 13.295 26.585 13.625 ;
      RECT 28.115 13.295 44.285 13.625 ;
      RECT 45.755 13.295 53.645 13.625 ;
      RECT 0.635 16.155 0.965 19.725 ;
      RECT 9.035 16.155 9.365 19.725 ;
      RECT 9.935 16.155 10.265 19.725 ;
      RECT 18.335 16.155 18.665 19.725 ;
      RECT 19.235 16.155 19.565 19.725 ;
      RECT 27.635 16.155 27.965 19.725 ;
      RECT 28.535 16.155 28.865 19.725 ;
      RECT 36.935 16.155 37.265 19.725 ;
      RECT 37.835 16.155 38.165 19.725 ;
      RECT 46.235 16.155 46.565 19.725 ;
      RECT 47.135 16.155 47.465 19.725 ;
      RECT 55.535 16.155 55.865 19.725 ;
      RECT 1.055 20.150 8.945 20.480 ;
      RECT 10.355 20.150 18.245 20.480 ;
      RECT 19.655 20.150 27.545 20.480 ;
      RECT 28.955 20.150 36.845 20.480 ;
      RECT 38.255 20.150 46.145 20.480 ;
      RECT 47.555 20.150 55.445 20.480 ;
      RECT -0.370 21.665 58.015 21.995 ;
      RECT -0.370 21.665 -0.040 46.405 ;
      RECT 57.685 21.665 58.015 46.405 ;
      RECT 0.800 22.835 35.240 23.165 ;
      RECT 0.800 22.835 1.130 38.905 ;
      RECT 34.910 22.835 35.240 38.905 ;
      RECT 1.805 25.240 2.135 28.810 ;
      RECT 4.205 25.240 4.535 28.810 ;
      RECT 5.105 25.240 5.435 28.810 ;
      RECT 7.505 25.240 7.835 28.810 ;
      RECT 8.405 25.240 8.735 28.810 ;
      RECT 10.805 25.240 11.135 28.810 ;
      RECT 11.705 25.240 12.035 28.810 ;
      RECT 14.105 25.240 14.435 28.810 ;
      RECT 15.005 25.240 15.335 28.810 ;
      RECT 17.405 25.240 17.735 28.810 ;
      RECT 18.305 25.240 18.635 28.810 ;
      RECT 20.705 25.240 21.035 28.810 ;
      RECT 21.605 25.240 21.935 28.810 ;
      RECT 24.005 25.240 24.335 28.810 ;
      RECT 24.905 25.240 25.235 28.810 ;
      RECT 27.305 25.240 27.635 28.810 ;
      RECT 28.205 25.240 28.535 28.810 ;
      RECT 30.605 25.240 30.935 28.810 ;
      RECT 31.505 25.240 31.835 28.810 ;
      RECT 33.905 25.240 34.235 28.810 ;
      RECT 2.285 29.235 4.055 29.565 ;
      RECT 5.585 29.235 7.355 29.565 ;
      RECT 8.885 29.235 10.655 29.565 ;
      RECT 12.185 29.235 13.955 29.565 ;
      RECT 15.485 29.235 17.255 29.565 ;
      RECT 18.785 29.235 20.555 29.565 ;
      RECT 22.085 29.235 23.855 29.565 ;
      RECT 25.385 29.235 27.155 29.565 ;
      RECT 28.685 29.235 30.455 29.565 ;
      RECT 31.985 29.235 33.755 29.565 ;
      RECT 1.805 32.580 2.135 36.150 ;
      RECT 4.205 32.580 4.535 36.150 ;
      RECT 5.105 32.580 5.435 36.150 ;
      RECT 7.505 32.580 7.835 36.150 ;
      RECT 8.405 32.580 8.735 36.150 ;
      RECT 10.805 32.580 11.135 36.150 ;
      RECT 11.705 32.580 12.035 36.150 ;
      RECT 14.105 32.580 14.435 36.150 ;
      RECT 15.005 32.580 15.335 36.150 ;
      RECT 17.405 32.580 17.735 36.150 ;
      RECT 18.305 32.580 18.635 36.150 ;
      RECT 20.705 32.580 21.035 36.150 ;
      RECT 21.605 32.580 21.935 36.150 ;
      RECT 24.005 32.580 24.335 36.150 ;
      RECT 24.905 32.580 25.235 36.150 ;
      RECT 27.305 32.580 27.635 36.150 ;
      RECT 28.205 32.580 28.535 36.150 ;
      RECT 30.605 32.580 30.935 36.150 ;
      RECT 31.505 32.580 31.835 36.150 ;
      RECT 33.905 32.580 34.235 36.150 ;
      RECT 2.285 36.575 4.055 36.905 ;
      RECT 5.585 36.575 7.355 36.905 ;
      RECT 8.885 36.575 10.655 36.905 ;
      RECT 12.185 36.575 13.955 36.905 ;
      RECT 15.485 36.575 17.255 36.905 ;
      RECT 18.785 36.575 20.555 36.905 ;
      RECT 22.085 36.575 23.855 36.905 ;
      RECT 25.385 36.575 27.155 36.905 ;
      RECT 28.685 36.575 30.455 36.905 ;
      RECT 31.985 36.575 33.755 36.905 ;
      RECT 0.800 38.575 35.240 38.905 ;
      RECT -0.370 46.075 58.015 46.405 ;
      RECT -0.370 47.245 56.870 47.575 ;
      RECT -0.370 47.245 -0.040 69.685 ;
      RECT 56.540 47.245 56.870 69.685 ;
      RECT 0.635 49.650 0.965 53.220 ;
      RECT 9.035 49.650 9.365 53.220 ;
      RECT 9.935 49.650 10.265 53.220 ;
      RECT 18.335 49.650 18.665 53.220 ;
      RECT 19.235 49.650 19.565 53.220 ;
      RECT 27.635 49.650 27.965 53.220 ;
      RECT 28.535 49.650 28.865 53.220 ;
      RECT 36.935 49.650 37.265 53.220 ;
      RECT 37.835 49.650 38.165 53.220 ;
      RECT 46.235 49.650 46.565 53.220 ;
      RECT 47.135 49.650 47.465 53.220 ;
      RECT 55.535 49.650 55.865 53.220 ;
      RECT 1.055 53.645 8.945 53.975 ;
      RECT 10.355 53.645 18.245 53.975 ;
      RECT 19.655 53.645 27.545 53.975 ;
      RECT 28.955 53.645 36.845 53.975 ;
      RECT 38.255 53.645 46.145 53.975 ;
      RECT 47.555 53.645 55.445 53.975 ;
      RECT 0.635 56.505 0.965 60.075 ;
      RECT 5.035 56.505 5.365 60.075 ;
      RECT 5.935 56.505 6.265 60.075 ;
      RECT 10.335 56.505 10.665 60.075 ;
      RECT 11.235 56.505 11.565 60.075 ;
      RECT 19.635 56.505 19.965 60.075 ;
      RECT 20.535 56.505 20.865 60.075 ;
      RECT 28.935 56.505 29.265 60.075 ;
      RECT 29.835 56.505 30.165 60.075 ;
      RECT 34.235 56.505 34.565 60.075 ;
      RECT 35.135 56.505 35.465 60.075 ;
      RECT 39.535 56.505 39.865 60.075 ;
      RECT 1.035 60.500 4.965 60.830 ;
      RECT 6.335 60.500 10.265 60.830 ;
      RECT 11.655 60.500 19.545 60.830 ;
      RECT 20.955 60.500 28.845 60.830 ;
      RECT 30.235 60.500 34.165 60.830 ;
      RECT 35.535 60.500 39.465 60.830 ;
      RECT 0.635 63.845 0.965 67.415 ;
      RECT 9.035 63.845 9.365 67.415 ;
      RECT 9.935 63.845 10.265 67.415 ;
      RECT 18.335 63.845 18.665 67.415 ;
      RECT 19.235 63.845 19.565 67.415 ;
      RECT 27.635 63.845 27.965 67.415 ;
      RECT 28.535 63.845 28.865 67.415 ;
      RECT 36.935 63.845 37.265 67.415 ;
      RECT 37.835 63.845 38.165 67.415 ;
      RECT 46.235 63.845 46.565 67.415 ;
      RECT 47.135 63.845 47.465 67.415 ;
      RECT 55.535 63.845 55.865 67.415 ;
      RECT 1.055 67.840 8.945 68.170 ;
      RECT 10.355 67.840 18.245 68.170 ;
      RECT 19.655 67.840 27.545 68.170 ;
      RECT 28.955 67.840 36.845 68.170 ;
      RECT 38.255 67.840 46.145 68.170 ;
      RECT 47.555 67.840 55.445 68.170 ;
      RECT -0.370 69.355 56.870 69.685 ;
    LAYER met1 ;
      RECT 11.240 0.575 11.560 0.895 ;
      RECT 11.255 0.575 11.545 2.950 ;
      RECT 10.340 1.060 10.660 1.380 ;
      RECT 10.355 1.060 10.645 2.950 ;
      RECT 19.640 1.060 19.960 1.380 ;
      RECT 19.655 1.060 19.945 2.950 ;
      RECT 5.940 1.545 6.260 1.865 ;
      RECT 5.955 1.545 6.245 2.950 ;
      RECT 24.940 1.545 25.260 1.865 ;
      RECT 24.955 1.545 25.245 2.950 ;
      RECT 5.955 2.950 6.245 6.480 ;
      RECT 10.355 2.950 10.645 6.480 ;
      RECT 11.255 2.950 11.545 6.480 ;
      RECT 19.655 2.950 19.945 6.480 ;
      RECT 24.955 2.950 25.245 6.480 ;
      RECT 6.355 6.945 10.245 7.235 ;
      RECT 11.675 6.945 19.525 7.235 ;
      RECT 20.955 6.945 24.845 7.235 ;
      RECT 8.155 7.235 8.445 8.235 ;
      RECT 15.455 7.235 15.745 8.235 ;
      RECT 22.755 7.235 23.045 8.235 ;
      RECT 9.940 7.430 10.260 7.750 ;
      RECT 9.955 7.430 10.245 9.320 ;
      RECT 8.140 7.915 8.460 8.235 ;
      RECT 15.440 7.915 15.760 8.235 ;
      RECT 22.740 7.915 23.060 8.235 ;
      RECT 27.640 7.915 27.960 8.235 ;
      RECT 27.655 7.915 27.945 9.320 ;
      RECT 9.955 9.320 10.245 12.850 ;
      RECT 18.355 9.320 18.645 12.850 ;
      RECT 27.655 9.320 27.945 12.850 ;
      RECT 36.055 9.320 36.345 12.850 ;
      RECT 10.435 13.315 26.565 13.605 ;
      RECT 28.135 13.315 44.265 13.605 ;
      RECT 17.895 13.605 18.185 14.605 ;
      RECT 36.055 13.605 36.345 14.605 ;
      RECT 18.340 13.800 18.660 14.120 ;
      RECT 18.355 13.800 18.645 16.175 ;
      RECT 37.840 13.800 38.160 14.120 ;
      RECT 37.855 13.800 38.145 16.175 ;
      RECT 17.880 14.285 18.200 14.605 ;
      RECT 36.040 14.285 36.360 14.605 ;
      RECT 9.940 14.770 10.260 15.090 ;
      RECT 9.955 14.770 10.245 16.175 ;
      RECT 19.240 14.770 19.560 15.090 ;
      RECT 19.255 14.770 19.545 16.175 ;
      RECT 27.640 14.770 27.960 15.090 ;
      RECT 27.655 14.770 27.945 16.175 ;
      RECT 28.540 14.770 28.860 15.090 ;
      RECT 28.555 14.770 28.845 16.175 ;
      RECT 9.955 16.175 10.245 19.705 ;
      RECT 18.355 16.175 18.645 19.705 ;
      RECT 19.255 16.175 19.545 19.705 ;
      RECT 27.655 16.175 27.945 19.705 ;
      RECT 28.555 16.175 28.845 19.705 ;
      RECT 37.855 16.175 38.145 19.705 ;
      RECT 10.375 20.170 18.225 20.460 ;
      RECT 19.675 20.170 27.525 20.460 ;
      RECT 28.975 20.170 36.825 20.460 ;
      RECT 38.275 20.170 46.125 20.460 ;
      RECT 14.155 20.460 14.445 20.975 ;
      RECT 23.455 20.460 23.745 20.975 ;
      RECT 32.755 20.460 33.045 20.975 ;
      RECT 42.055 20.460 42.345 20.975 ;
      RECT 14.140 20.655 14.460 20.975 ;
      RECT 23.440 20.655 23.760 20.975 ;
      RECT 32.740 20.655 33.060 20.975 ;
      RECT 42.040 20.655 42.360 20.975 ;
      RECT 0.820 22.855 35.220 23.145 ;
      RECT 0.820 22.855 1.110 38.885 ;
      RECT 34.930 22.855 35.220 38.885 ;
      RECT 1.825 23.000 2.115 24.660 ;
      RECT 8.410 23.370 8.730 23.690 ;
      RECT 8.425 23.370 8.715 25.260 ;
      RECT 11.710 23.370 12.030 23.690 ;
      RECT 11.725 23.370 12.015 25.260 ;
      RECT 21.610 23.370 21.930 23.690 ;
      RECT 21.625 23.370 21.915 25.260 ;
      RECT 24.910 23.370 25.230 23.690 ;
      RECT 24.925 23.370 25.215 25.260 ;
      RECT 5.110 23.855 5.430 24.175 ;
      RECT 5.125 23.855 5.415 25.260 ;
      RECT 15.010 23.855 15.330 24.175 ;
      RECT 15.025 23.855 15.315 25.260 ;
      RECT 18.310 23.855 18.630 24.175 ;
      RECT 18.325 23.855 18.615 25.260 ;
      RECT 28.210 23.855 28.530 24.175 ;
      RECT 28.225 23.855 28.515 25.260 ;
      RECT 1.810 24.340 2.130 24.660 ;
      RECT 1.825 24.340 2.115 24.660 ;
      RECT 1.825 24.340 2.115 25.260 ;
      RECT 4.210 24.340 4.530 24.660 ;
      RECT 4.225 24.340 4.515 25.260 ;
      RECT 7.510 24.340 7.830 24.660 ;
      RECT 7.525 24.340 7.815 25.260 ;
      RECT 10.810 24.340 11.130 24.660 ;
      RECT 10.825 24.340 11.115 25.260 ;
      RECT 14.110 24.340 14.430 24.660 ;
      RECT 14.125 24.340 14.415 25.260 ;
      RECT 17.410 24.340 17.730 24.660 ;
      RECT 17.425 24.340 17.715 25.260 ;
      RECT 20.710 24.340 21.030 24.660 ;
      RECT 20.725 24.340 21.015 25.260 ;
      RECT 24.010 24.340 24.330 24.660 ;
      RECT 24.025 24.340 24.315 25.260 ;
      RECT 27.310 24.340 27.630 24.660 ;
      RECT 27.325 24.340 27.615 25.260 ;
      RECT 30.610 24.340 30.930 24.660 ;
      RECT 30.625 24.340 30.915 25.260 ;
      RECT 31.510 24.340 31.830 24.660 ;
      RECT 31.525 24.340 31.815 25.260 ;
      RECT 33.910 24.340 34.230 24.660 ;
      RECT 33.925 24.340 34.215 25.260 ;
      RECT 1.825 25.260 2.115 28.790 ;
      RECT 4.225 25.260 4.515 28.790 ;
      RECT 5.125 25.260 5.415 28.790 ;
      RECT 7.525 25.260 7.815 28.790 ;
      RECT 8.425 25.260 8.715 28.790 ;
      RECT 10.825 25.260 11.115 28.790 ;
      RECT 11.725 25.260 12.015 28.790 ;
      RECT 14.125 25.260 14.415 28.790 ;
      RECT 15.025 25.260 15.315 28.790 ;
      RECT 17.425 25.260 17.715 28.790 ;
      RECT 18.325 25.260 18.615 28.790 ;
      RECT 20.725 25.260 21.015 28.790 ;
      RECT 21.625 25.260 21.915 28.790 ;
      RECT 24.025 25.260 24.315 28.790 ;
      RECT 24.925 25.260 25.215 28.790 ;
      RECT 27.325 25.260 27.615 28.790 ;
      RECT 28.225 25.260 28.515 28.790 ;
      RECT 30.625 25.260 30.915 28.790 ;
      RECT 31.525 25.260 31.815 28.790 ;
      RECT 33.925 25.260 34.215 28.790 ;
      RECT 2.305 29.255 4.035 29.545 ;
      RECT 32.005 29.255 33.735 29.545 ;
      RECT 3.025 29.545 3.315 32.000 ;
      RECT 32.725 29.545 33.015 32.000 ;
      RECT 8.410 30.225 8.730 30.545 ;
      RECT 8.425 30.225 8.715 32.600 ;
      RECT 11.710 30.225 12.030 30.545 ;
      RECT 11.725 30.225 12.015 32.600 ;
      RECT 21.610 30.225 21.930 30.545 ;
      RECT 21.625 30.225 21.915 32.600 ;
      RECT 24.910 30.225 25.230 30.545 ;
      RECT 24.925 30.225 25.215 32.600 ;
      RECT 5.110 31.195 5.430 31.515 ;
      RECT 5.125 31.195 5.415 32.600 ;
      RECT 15.010 31.195 15.330 31.515 ;
      RECT 15.025 31.195 15.315 32.600 ;
      RECT 18.310 31.195 18.630 31.515 ;
      RECT 18.325 31.195 18.615 32.600 ;
      RECT 28.210 31.195 28.530 31.515 ;
      RECT 28.225 31.195 28.515 32.600 ;
      RECT 1.810 31.680 2.130 32.000 ;
      RECT 1.825 31.680 2.115 32.600 ;
      RECT 3.010 31.680 3.330 32.000 ;
      RECT 4.210 31.680 4.530 32.000 ;
      RECT 4.225 31.680 4.515 32.600 ;
      RECT 7.510 31.680 7.830 32.000 ;
      RECT 7.525 31.680 7.815 32.600 ;
      RECT 10.810 31.680 11.130 32.000 ;
      RECT 10.825 31.680 11.115 32.600 ;
      RECT 14.110 31.680 14.430 32.000 ;
      RECT 14.125 31.680 14.415 32.600 ;
      RECT 17.410 31.680 17.730 32.000 ;
      RECT 17.425 31.680 17.715 32.600 ;
      RECT 20.710 31.680 21.030 32.000 ;
      RECT 20.725 31.680 21.015 32.600 ;
      RECT 24.010 31.680 24.330 32.000 ;
      RECT 24.025 31.680 24.315 32.600 ;
      RECT 27.310 31.680 27.630 32.000 ;
      RECT 27.325 31.680 27.615 32.600 ;
      RECT 30.610 31.680 30.930 32.000 ;
      RECT 30.625 31.680 30.915 32.600 ;
      RECT 31.510 31.680 31.830 32.000 ;
      RECT 31.525 31.680 31.815 32.600 ;
      RECT 32.710 31.680 33.030 32.000 ;
      RECT 33.910 31.680 34.230 32.000 ;
      RECT 33.925 31.680 34.215 32.600 ;
      RECT 1.825 32.600 2.115 36.130 ;
      RECT 4.225 32.600 4.515 36.130 ;
      RECT 5.125 32.600 5.415 36.130 ;
      RECT 7.525 32.600 7.815 36.130 ;
      RECT 8.425 32.600 8.715 36.130 ;
      RECT 10.825 32.600 11.115 36.130 ;
      RECT 11.725 32.600 12.015 36.130 ;
      RECT 14.125 32.600 14.415 36.130 ;
      RECT 15.025 32.600 15.315 36.130 ;
      RECT 17.425 32.600 17.715 36.130 ;
      RECT 18.325 32.600 18.615 36.130 ;
      RECT 20.725 32.600 21.015 36.130 ;
      RECT 21.625 32.600 21.915 36.130 ;
      RECT 24.025 32.600 24.315 36.130 ;
      RECT 24.925 32.600 25.215 36.130 ;
      RECT 27.325 32.600 27.615 36.130 ;
      RECT 28.225 32.600 28.515 36.130 ;
      RECT 30.625 32.600 30.915 36.130 ;
      RECT 31.525 32.600 31.815 36.130 ;
      RECT 33.925 32.600 34.215 36.130 ;
      RECT 2.305 36.595 4.035 36.885 ;
      RECT 32.005 36.595 33.735 36.885 ;
      RECT 3.025 36.885 3.315 38.370 ;
      RECT 32.725 36.885 33.015 38.370 ;
      RECT 3.010 38.050 3.330 38.370 ;
      RECT 3.025 38.050 3.315 38.370 ;
      RECT 3.025 38.050 3.315 38.740 ;
      RECT 32.710 38.050 33.030 38.370 ;
      RECT 0.820 38.595 35.220 38.885 ;
      RECT 18.340 47.780 18.660 48.100 ;
      RECT 18.355 47.780 18.645 49.670 ;
      RECT 19.240 47.780 19.560 48.100 ;
      RECT 19.255 47.780 19.545 49.670 ;
      RECT 9.940 48.265 10.260 48.585 ;
      RECT 9.955 48.265 10.245 49.670 ;
      RECT 27.640 48.265 27.960 48.585 ;
      RECT 27.655 48.265 27.945 49.670 ;
      RECT 28.540 48.265 28.860 48.585 ;
      RECT 28.555 48.265 28.845 49.670 ;
      RECT 36.940 48.265 37.260 48.585 ;
      RECT 36.955 48.265 37.245 49.670 ;
      RECT 37.840 48.265 38.160 48.585 ;
      RECT 37.855 48.265 38.145 49.670 ;
      RECT 9.955 49.670 10.245 53.200 ;
      RECT 18.355 49.670 18.645 53.200 ;
      RECT 19.255 49.670 19.545 53.200 ;
      RECT 27.655 49.670 27.945 53.200 ;
      RECT 28.555 49.670 28.845 53.200 ;
      RECT 36.955 49.670 37.245 53.200 ;
      RECT 37.855 49.670 38.145 53.200 ;
      RECT 10.375 53.665 18.225 53.955 ;
      RECT 19.675 53.665 27.525 53.955 ;
      RECT 28.975 53.665 36.825 53.955 ;
      RECT 38.275 53.665 46.125 53.955 ;
      RECT 14.155 53.955 14.445 55.440 ;
      RECT 23.455 53.955 23.745 55.440 ;
      RECT 32.755 53.955 33.045 55.440 ;
      RECT 42.055 53.955 42.345 55.440 ;
      RECT 10.340 54.635 10.660 54.955 ;
      RECT 10.355 54.635 10.645 56.525 ;
      RECT 11.240 54.635 11.560 54.955 ;
      RECT 11.255 54.635 11.545 56.525 ;
      RECT 20.540 54.635 20.860 54.955 ;
      RECT 20.555 54.635 20.845 56.525 ;
      RECT 34.240 54.635 34.560 54.955 ;
      RECT 34.255 54.635 34.545 56.525 ;
      RECT 5.940 55.120 6.260 55.440 ;
      RECT 5.955 55.120 6.245 56.525 ;
      RECT 14.140 55.120 14.460 55.440 ;
      RECT 23.440 55.120 23.760 55.440 ;
      RECT 32.740 55.120 33.060 55.440 ;
      RECT 42.040 55.120 42.360 55.440 ;
      RECT 5.955 56.525 6.245 60.055 ;
      RECT 10.355 56.525 10.645 60.055 ;
      RECT 11.255 56.525 11.545 60.055 ;
      RECT 20.555 56.525 20.845 60.055 ;
      RECT 34.255 56.525 34.545 60.055 ;
      RECT 6.355 60.520 10.245 60.810 ;
      RECT 11.675 60.520 19.525 60.810 ;
      RECT 20.975 60.520 28.825 60.810 ;
      RECT 30.255 60.520 34.145 60.810 ;
      RECT 8.155 60.810 8.445 62.780 ;
      RECT 15.455 60.810 15.745 61.810 ;
      RECT 24.755 60.810 25.045 61.810 ;
      RECT 32.055 60.810 32.345 62.780 ;
      RECT 15.440 61.490 15.760 61.810 ;
      RECT 24.740 61.490 25.060 61.810 ;
      RECT 9.940 61.975 10.260 62.295 ;
      RECT 9.955 61.975 10.245 63.865 ;
      RECT 28.540 61.975 28.860 62.295 ;
      RECT 28.555 61.975 28.845 63.865 ;
      RECT 8.140 62.460 8.460 62.780 ;
      RECT 32.040 62.460 32.360 62.780 ;
      RECT 9.955 63.865 10.245 67.395 ;
      RECT 28.555 63.865 28.845 67.395 ;
    LAYER met2 ;
      RECT 13.400 0.550 13.770 0.920 ;
      RECT 11.240 0.575 13.770 0.895 ;
      RECT 15.410 1.035 15.780 1.405 ;
      RECT 24.790 1.035 25.160 1.405 ;
      RECT 10.340 1.060 15.780 1.380 ;
      RECT 19.640 1.060 25.160 1.380 ;
      RECT 12.730 1.520 13.100 1.890 ;
      RECT 17.420 1.520 17.790 1.890 ;
      RECT 5.940 1.545 13.100 1.865 ;
      RECT 17.420 1.545 25.260 1.865 ;
      RECT 24.790 7.405 25.160 7.775 ;
      RECT 9.940 7.430 25.160 7.750 ;
      RECT 13.400 7.890 13.770 8.260 ;
      RECT 23.450 7.890 23.820 8.260 ;
      RECT 8.140 7.915 23.060 8.235 ;
      RECT 23.450 7.915 27.960 8.235 ;
      RECT 18.340 13.800 38.160 14.120 ;
      RECT 24.790 14.260 25.160 14.630 ;
      RECT 17.880 14.285 36.360 14.605 ;
      RECT 15.410 14.745 15.780 15.115 ;
      RECT 17.420 14.745 17.790 15.115 ;
      RECT 9.940 14.770 15.780 15.090 ;
      RECT 17.420 14.770 19.560 15.090 ;
      RECT 27.640 14.770 28.860 15.090 ;
      RECT 24.790 20.630 25.160 21.000 ;
      RECT 14.140 20.655 42.360 20.975 ;
      RECT 15.410 23.345 15.780 23.715 ;
      RECT 8.410 23.370 25.230 23.690 ;
      RECT 17.420 23.830 17.790 24.200 ;
      RECT 5.110 23.855 28.530 24.175 ;
      RECT 18.090 24.315 18.460 24.685 ;
      RECT 1.810 24.340 34.230 24.660 ;
      RECT 17.420 30.200 17.790 30.570 ;
      RECT 8.410 30.225 25.230 30.545 ;
      RECT 15.410 31.170 15.780 31.540 ;
      RECT 5.110 31.195 28.530 31.515 ;
      RECT 18.090 31.655 18.460 32.025 ;
      RECT 1.810 31.680 34.230 32.000 ;
      RECT 18.090 38.025 18.460 38.395 ;
      RECT 3.010 38.050 33.030 38.370 ;
      RECT 18.340 47.780 19.560 48.100 ;
      RECT 23.450 48.240 23.820 48.610 ;
      RECT 9.940 48.265 23.820 48.585 ;
      RECT 27.640 48.265 28.860 48.585 ;
      RECT 36.940 48.265 38.160 48.585 ;
      RECT 10.340 54.635 11.560 54.955 ;
      RECT 20.540 54.635 34.560 54.955 ;
      RECT 12.730 55.095 13.100 55.465 ;
      RECT 23.450 55.095 23.820 55.465 ;
      RECT 5.940 55.120 13.100 55.440 ;
      RECT 14.140 55.120 42.360 55.440 ;
      RECT 12.730 61.465 13.100 61.835 ;
      RECT 12.730 61.490 25.060 61.810 ;
      RECT 13.400 61.950 13.770 62.320 ;
      RECT 18.090 61.950 18.460 62.320 ;
      RECT 9.940 61.975 13.770 62.295 ;
      RECT 18.090 61.975 28.860 62.295 ;
      RECT 23.450 62.435 23.820 62.805 ;
      RECT 8.140 62.460 32.360 62.780 ;
    LAYER met3 ;
      RECT 13.400 0.550 13.770 62.320 ;
      RECT 15.410 1.035 15.780 31.540 ;
      RECT 24.790 1.035 25.160 21.000 ;
      RECT 12.730 1.520 13.100 61.835 ;
      RECT 17.420 1.520 17.790 30.570 ;
      RECT 23.450 7.890 23.820 62.805 ;
      RECT 18.090 24.315 18.460 62.320 ;
    LAYER met4 ;
      RECT 37.685 24.110 57.535 43.960 ;
      RECT 25.345 33.735 37.985 34.335 ;
  END
END folded_cascode

END LIBRARY
