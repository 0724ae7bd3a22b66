VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO follower_gb
  CLASS BLOCK ;
  FOREIGN follower_gb ;
  ORIGIN 1.195 1.595 ;
  SIZE 38.710 BY 7.140 ;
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
        RECT 3.550 4.225 3.850 5.510 ;
    END
  END in
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 11.200000 ;
    PORT
      LAYER met1 ;
        RECT 5.640 -0.605 5.960 -0.285 ;
        RECT 0.055 -0.590 5.945 -0.300 ;
        RECT 0.055 -0.590 0.345 0.380 ;
        RECT 2.855 -0.590 3.145 0.380 ;
        RECT 5.655 -0.590 5.945 0.380 ;
        RECT 0.055 0.235 0.345 3.765 ;
        RECT 2.855 0.235 3.145 3.765 ;
        RECT 5.655 0.235 5.945 3.765 ;
        RECT 16.175 0.235 16.465 3.765 ;
        RECT 22.775 0.235 23.065 3.765 ;
        RECT 26.075 0.235 26.365 3.765 ;
        RECT 32.675 0.235 32.965 3.765 ;
        RECT 16.160 1.840 16.480 2.160 ;
        RECT 22.760 1.840 23.080 2.160 ;
        RECT 26.060 1.840 26.380 2.160 ;
        RECT 32.660 1.840 32.980 2.160 ;
      LAYER met2 ;
        RECT 5.640 -0.605 5.960 -0.285 ;
        RECT 5.650 -0.595 9.060 -0.295 ;
        RECT 8.760 -0.595 9.060 2.150 ;
        RECT 16.160 1.840 16.480 2.160 ;
        RECT 22.760 1.840 23.080 2.160 ;
        RECT 26.060 1.840 26.380 2.160 ;
        RECT 32.660 1.840 32.980 2.160 ;
        RECT 8.760 1.850 16.470 2.150 ;
        RECT 16.170 1.850 32.970 2.150 ;
    END
  END out
  PIN bn
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 48.000000 ;
    ANTENNADIFFAREA 3.200000 ;
    PORT
      LAYER met1 ;
        RECT 19.475 0.235 19.765 3.765 ;
        RECT 29.375 0.235 29.665 3.765 ;
        RECT 19.475 3.620 19.765 4.520 ;
        RECT 29.375 3.620 29.665 4.520 ;
        RECT 14.960 4.215 15.280 4.535 ;
        RECT 18.260 4.215 18.580 4.535 ;
        RECT 21.560 4.215 21.880 4.535 ;
        RECT 24.860 4.215 25.180 4.535 ;
        RECT 28.160 4.215 28.480 4.535 ;
        RECT 31.460 4.215 31.780 4.535 ;
        RECT 14.255 4.230 15.985 4.520 ;
        RECT 17.555 4.230 19.285 4.520 ;
        RECT 19.140 4.230 19.765 4.520 ;
        RECT 20.855 4.230 22.585 4.520 ;
        RECT 24.155 4.230 25.885 4.520 ;
        RECT 27.455 4.230 29.185 4.520 ;
        RECT 29.040 4.230 29.665 4.520 ;
        RECT 30.755 4.230 32.485 4.520 ;
      LAYER met2 ;
        RECT 14.960 4.215 15.280 4.535 ;
        RECT 18.260 4.215 18.580 4.535 ;
        RECT 21.560 4.215 21.880 4.535 ;
        RECT 24.860 4.215 25.180 4.535 ;
        RECT 28.160 4.215 28.480 4.535 ;
        RECT 31.460 4.215 31.780 4.535 ;
        RECT 14.970 4.225 31.770 4.525 ;
        RECT 23.310 4.225 23.610 5.510 ;
    END
  END bn
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    ANTENNADIFFAREA 4.800000 ;
    PORT
      LAYER met1 ;
        RECT 1.455 0.235 1.745 3.765 ;
        RECT 4.255 0.235 4.545 3.765 ;
        RECT 7.055 0.235 7.345 3.765 ;
        RECT 1.440 1.840 1.760 2.160 ;
        RECT 4.240 1.840 4.560 2.160 ;
        RECT 7.040 1.840 7.360 2.160 ;
      LAYER met2 ;
        RECT 1.440 1.840 1.760 2.160 ;
        RECT 4.240 1.840 4.560 2.160 ;
        RECT 7.040 1.840 7.360 2.160 ;
        RECT -1.160 1.850 7.350 2.150 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    ANTENNAGATEAREA 16.000000 ;
    ANTENNADIFFAREA 16.000000 ;
    PORT
      LAYER met1 ;
        RECT -0.950 -1.350 8.350 -1.060 ;
        RECT -0.950 -1.350 -0.660 5.300 ;
        RECT 8.060 -1.350 8.350 5.300 ;
        RECT 9.470 -0.950 37.270 -0.660 ;
        RECT 9.470 -0.950 9.760 5.300 ;
        RECT 10.475 -0.950 10.765 0.380 ;
        RECT 12.875 -0.950 13.165 0.380 ;
        RECT 13.775 -0.950 14.065 0.380 ;
        RECT 17.075 -0.950 17.365 0.380 ;
        RECT 20.375 -0.950 20.665 0.380 ;
        RECT 23.675 -0.950 23.965 0.380 ;
        RECT 26.975 -0.950 27.265 0.380 ;
        RECT 30.275 -0.950 30.565 0.380 ;
        RECT 33.575 -0.950 33.865 0.380 ;
        RECT 35.975 -0.950 36.265 0.380 ;
        RECT 36.980 -0.950 37.270 5.300 ;
        RECT 10.475 0.235 10.765 3.765 ;
        RECT 12.875 0.235 13.165 3.765 ;
        RECT 13.775 0.235 14.065 3.765 ;
        RECT 17.075 0.235 17.365 3.765 ;
        RECT 20.375 0.235 20.665 3.765 ;
        RECT 23.675 0.235 23.965 3.765 ;
        RECT 26.975 0.235 27.265 3.765 ;
        RECT 30.275 0.235 30.565 3.765 ;
        RECT 33.575 0.235 33.865 3.765 ;
        RECT 35.975 0.235 36.265 3.765 ;
        RECT 10.955 4.230 12.685 4.520 ;
        RECT 11.675 4.230 11.965 5.300 ;
        RECT 34.055 4.230 35.785 4.520 ;
        RECT 34.775 4.230 35.065 5.300 ;
        RECT 8.060 4.395 9.760 4.685 ;
        RECT -0.950 5.010 8.350 5.300 ;
        RECT 9.470 5.010 37.270 5.300 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT -0.970 -1.370 8.370 -1.040 ;
      RECT -0.970 -1.370 -0.640 5.320 ;
      RECT 8.040 -1.370 8.370 5.320 ;
      RECT 9.450 -0.970 37.290 -0.640 ;
      RECT 9.450 -0.970 9.780 5.320 ;
      RECT 36.960 -0.970 37.290 5.320 ;
      RECT 0.035 0.215 0.365 3.785 ;
      RECT 1.435 0.215 1.765 3.785 ;
      RECT 2.835 0.215 3.165 3.785 ;
      RECT 4.235 0.215 4.565 3.785 ;
      RECT 5.635 0.215 5.965 3.785 ;
      RECT 7.035 0.215 7.365 3.785 ;
      RECT 10.455 0.215 10.785 3.785 ;
      RECT 12.855 0.215 13.185 3.785 ;
      RECT 13.755 0.215 14.085 3.785 ;
      RECT 16.155 0.215 16.485 3.785 ;
      RECT 17.055 0.215 17.385 3.785 ;
      RECT 19.455 0.215 19.785 3.785 ;
      RECT 20.355 0.215 20.685 3.785 ;
      RECT 22.755 0.215 23.085 3.785 ;
      RECT 23.655 0.215 23.985 3.785 ;
      RECT 26.055 0.215 26.385 3.785 ;
      RECT 26.955 0.215 27.285 3.785 ;
      RECT 29.355 0.215 29.685 3.785 ;
      RECT 30.255 0.215 30.585 3.785 ;
      RECT 32.655 0.215 32.985 3.785 ;
      RECT 33.555 0.215 33.885 3.785 ;
      RECT 35.955 0.215 36.285 3.785 ;
      RECT 0.475 4.210 6.925 4.540 ;
      RECT 10.935 4.210 12.705 4.540 ;
      RECT 14.235 4.210 16.005 4.540 ;
      RECT 17.535 4.210 19.305 4.540 ;
      RECT 20.835 4.210 22.605 4.540 ;
      RECT 24.135 4.210 25.905 4.540 ;
      RECT 27.435 4.210 29.205 4.540 ;
      RECT 30.735 4.210 32.505 4.540 ;
      RECT 34.035 4.210 35.805 4.540 ;
      RECT -0.970 4.990 8.370 5.320 ;
      RECT 9.450 4.990 37.290 5.320 ;
  END
END follower_gb

END LIBRARY
