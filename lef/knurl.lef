VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE knurl_dh
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 5.44 ;
END knurl_dh

MACRO knurl__edff_1
  CLASS CORE ;
  FOREIGN knurl__edff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.120 BY 5.440 ;
  SYMMETRY X Y ;
  SITE knurl_dh ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.250 0.775 1.275 ;
        RECT 0.525 1.080 0.855 1.250 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.159000 ;
    PORT
      LAYER li1 ;
        RECT 7.965 1.250 8.135 1.275 ;
        RECT 7.885 1.080 8.215 1.250 ;
        RECT 7.965 0.765 8.135 1.080 ;
    END
  END D
  PIN DE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.285000 ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.250 3.305 1.275 ;
        RECT 2.825 1.105 3.305 1.250 ;
        RECT 8.885 1.250 9.285 1.275 ;
        RECT 8.885 1.105 9.365 1.250 ;
        RECT 2.825 1.080 3.155 1.105 ;
        RECT 9.035 1.080 9.365 1.105 ;
      LAYER met1 ;
        RECT 3.075 1.260 3.365 1.305 ;
        RECT 8.825 1.260 9.115 1.305 ;
        RECT 3.075 1.120 6.280 1.260 ;
        RECT 3.075 1.075 3.365 1.120 ;
        RECT 6.140 0.580 6.280 1.120 ;
        RECT 7.290 1.120 9.115 1.260 ;
        RECT 7.290 0.580 7.430 1.120 ;
        RECT 8.825 1.075 9.115 1.120 ;
        RECT 6.140 0.440 7.430 0.580 ;
    END
  END DE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.462000 ;
    PORT
      LAYER li1 ;
        RECT 8.425 5.015 8.595 5.095 ;
        RECT 8.195 4.765 8.595 5.015 ;
        RECT 8.195 4.675 8.425 4.765 ;
        RECT 7.965 4.505 8.365 4.675 ;
        RECT 5.585 3.145 6.065 3.315 ;
        RECT 8.195 3.145 8.365 4.505 ;
      LAYER met1 ;
        RECT 5.835 3.300 6.125 3.345 ;
        RECT 8.135 3.300 8.425 3.345 ;
        RECT 5.835 3.160 8.425 3.300 ;
        RECT 5.835 3.115 6.125 3.160 ;
        RECT 8.135 3.115 8.425 3.160 ;
    END
  END Q
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.835 3.065 1.005 3.395 ;
        RECT 4.745 3.065 4.915 3.395 ;
        RECT 8.805 3.145 9.135 3.315 ;
        RECT 0.375 2.045 0.545 2.375 ;
        RECT 1.525 2.045 1.695 2.375 ;
        RECT 2.595 2.125 2.925 2.295 ;
        RECT 6.735 2.125 7.065 2.295 ;
        RECT 9.345 2.045 9.515 2.375 ;
      LAYER met1 ;
        RECT 0.775 2.960 1.065 3.345 ;
        RECT 4.685 2.960 4.975 3.345 ;
        RECT 8.825 2.960 9.115 3.345 ;
        RECT 0.000 2.480 10.120 2.960 ;
        RECT 0.315 2.095 0.605 2.480 ;
        RECT 1.465 2.095 1.755 2.480 ;
        RECT 2.615 2.095 2.905 2.480 ;
        RECT 6.755 2.095 7.045 2.480 ;
        RECT 9.285 2.095 9.575 2.480 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.375 0.085 0.545 0.675 ;
        RECT 1.525 0.085 1.695 0.675 ;
        RECT 2.675 0.085 2.845 0.675 ;
        RECT 7.195 0.425 7.525 0.595 ;
        RECT 7.275 0.085 7.445 0.425 ;
        RECT 0.000 -0.085 10.120 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 10.120 0.240 ;
    END
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 10.120 5.525 ;
        RECT 0.835 4.765 1.005 5.355 ;
        RECT 4.745 4.765 4.915 5.355 ;
        RECT 8.885 4.765 9.055 5.355 ;
      LAYER met1 ;
        RECT 0.000 5.200 10.120 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.180 1.305 10.300 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.120 0.965 ;
    END
  END VNB
  OBS
      LAYER pwell ;
        RECT 0.000 4.475 10.120 5.440 ;
      LAYER li1 ;
        RECT 0.375 5.015 0.545 5.095 ;
        RECT 4.285 5.015 4.455 5.095 ;
        RECT 0.145 4.765 0.545 5.015 ;
        RECT 1.295 4.845 3.075 5.015 ;
        RECT 0.145 4.675 0.375 4.765 ;
        RECT 0.145 3.995 0.315 4.675 ;
        RECT 0.525 4.335 0.855 4.360 ;
        RECT 0.525 4.190 1.235 4.335 ;
        RECT 1.445 4.190 1.775 4.360 ;
        RECT 2.365 4.335 2.695 4.360 ;
        RECT 1.985 4.190 2.695 4.335 ;
        RECT 0.605 4.165 1.235 4.190 ;
        RECT 1.525 3.995 1.695 4.190 ;
        RECT 0.145 3.825 1.695 3.995 ;
        RECT 0.145 3.485 0.315 3.825 ;
        RECT 1.525 3.485 1.695 3.825 ;
        RECT 1.985 4.165 2.615 4.190 ;
        RECT 0.145 3.395 0.375 3.485 ;
        RECT 0.145 3.145 0.545 3.395 ;
        RECT 0.375 3.065 0.545 3.145 ;
        RECT 0.835 1.615 1.005 2.375 ;
        RECT 1.985 2.045 2.155 4.165 ;
        RECT 2.905 3.995 3.075 4.845 ;
        RECT 3.595 4.360 3.765 5.015 ;
        RECT 3.285 4.190 3.765 4.360 ;
        RECT 2.675 3.825 3.075 3.995 ;
        RECT 3.365 4.165 3.765 4.190 ;
        RECT 4.055 4.765 4.455 5.015 ;
        RECT 5.205 4.845 6.295 5.015 ;
        RECT 6.585 4.845 7.215 5.015 ;
        RECT 7.505 4.845 7.985 5.015 ;
        RECT 4.055 4.675 4.285 4.765 ;
        RECT 6.125 4.675 6.295 4.845 ;
        RECT 2.675 3.145 2.845 3.825 ;
        RECT 3.365 3.655 3.535 4.165 ;
        RECT 4.055 3.995 4.225 4.675 ;
        RECT 6.125 4.505 6.755 4.675 ;
        RECT 6.355 4.360 6.755 4.505 ;
        RECT 4.435 4.190 4.765 4.360 ;
        RECT 5.355 4.335 5.685 4.360 ;
        RECT 4.975 4.190 5.685 4.335 ;
        RECT 6.505 4.190 6.835 4.360 ;
        RECT 4.515 4.165 4.685 4.190 ;
        RECT 4.975 4.165 5.605 4.190 ;
        RECT 6.585 4.165 6.755 4.190 ;
        RECT 7.045 4.165 7.215 4.845 ;
        RECT 7.425 4.335 7.755 4.360 ;
        RECT 7.425 4.190 7.905 4.335 ;
        RECT 8.575 4.190 8.905 4.360 ;
        RECT 7.505 4.165 7.905 4.190 ;
        RECT 4.975 3.995 5.145 4.165 ;
        RECT 4.055 3.825 5.145 3.995 ;
        RECT 5.435 3.995 5.605 4.165 ;
        RECT 5.435 3.825 7.445 3.995 ;
        RECT 3.135 3.485 3.535 3.655 ;
        RECT 1.985 1.955 2.215 2.045 ;
        RECT 3.135 1.955 3.305 3.485 ;
        RECT 3.515 3.145 3.845 3.315 ;
        RECT 3.595 2.125 3.765 3.145 ;
        RECT 4.285 3.065 4.455 3.825 ;
        RECT 5.205 3.485 6.525 3.655 ;
        RECT 6.295 3.395 6.525 3.485 ;
        RECT 6.355 3.065 6.525 3.395 ;
        RECT 6.815 2.635 6.985 3.655 ;
        RECT 7.275 3.485 7.445 3.825 ;
        RECT 7.735 2.975 7.905 4.165 ;
        RECT 8.655 3.825 8.825 4.190 ;
        RECT 5.665 2.465 6.985 2.635 ;
        RECT 7.275 2.805 7.905 2.975 ;
        RECT 4.515 2.125 5.455 2.295 ;
        RECT 1.985 1.785 2.385 1.955 ;
        RECT 2.905 1.785 4.225 1.955 ;
        RECT 2.905 1.615 3.075 1.785 ;
        RECT 0.835 1.445 1.235 1.615 ;
        RECT 1.065 1.275 1.235 1.445 ;
        RECT 2.445 1.445 3.075 1.615 ;
        RECT 2.445 1.275 2.615 1.445 ;
        RECT 1.065 1.105 2.615 1.275 ;
        RECT 1.065 0.765 1.235 1.105 ;
        RECT 1.675 1.080 2.005 1.105 ;
        RECT 2.215 0.765 2.385 0.935 ;
        RECT 1.005 0.675 1.235 0.765 ;
        RECT 2.155 0.675 2.385 0.765 ;
        RECT 3.595 0.765 3.765 1.615 ;
        RECT 4.055 1.250 4.225 1.785 ;
        RECT 3.975 1.080 4.305 1.250 ;
        RECT 4.515 0.765 4.685 2.125 ;
        RECT 5.665 1.955 5.835 2.465 ;
        RECT 6.045 2.125 6.375 2.295 ;
        RECT 5.205 1.785 5.835 1.955 ;
        RECT 5.205 1.615 5.375 1.785 ;
        RECT 6.125 1.615 6.295 2.125 ;
        RECT 7.275 1.955 7.445 2.805 ;
        RECT 6.815 1.785 7.445 1.955 ;
        RECT 7.735 2.465 9.055 2.635 ;
        RECT 6.815 1.615 6.985 1.785 ;
        RECT 7.735 1.615 7.905 2.465 ;
        RECT 8.825 2.375 9.055 2.465 ;
        RECT 8.115 2.125 8.445 2.295 ;
        RECT 8.195 1.955 8.365 2.125 ;
        RECT 8.885 2.045 9.055 2.375 ;
        RECT 8.195 1.785 8.595 1.955 ;
        RECT 4.975 1.445 5.375 1.615 ;
        RECT 5.665 1.445 6.295 1.615 ;
        RECT 6.585 1.445 6.985 1.615 ;
        RECT 7.505 1.445 7.905 1.615 ;
        RECT 4.975 1.250 5.145 1.445 ;
        RECT 6.585 1.275 6.755 1.445 ;
        RECT 7.505 1.275 7.675 1.445 ;
        RECT 4.895 1.080 5.225 1.250 ;
        RECT 5.435 1.105 6.755 1.275 ;
        RECT 7.045 1.250 7.675 1.275 ;
        RECT 6.965 1.105 7.675 1.250 ;
        RECT 5.435 0.765 5.605 1.105 ;
        RECT 5.815 1.080 6.145 1.105 ;
        RECT 6.965 1.080 7.295 1.105 ;
        RECT 6.965 0.935 7.215 1.080 ;
        RECT 6.815 0.765 7.215 0.935 ;
        RECT 8.425 0.935 8.595 1.785 ;
        RECT 8.425 0.765 8.825 0.935 ;
        RECT 3.595 0.675 3.825 0.765 ;
        RECT 4.455 0.675 4.685 0.765 ;
        RECT 0.835 0.425 1.235 0.675 ;
        RECT 1.985 0.425 2.385 0.675 ;
        RECT 0.835 0.345 1.005 0.425 ;
        RECT 1.985 0.345 2.155 0.425 ;
        RECT 3.135 0.345 3.305 0.675 ;
        RECT 3.595 0.425 3.995 0.675 ;
        RECT 3.825 0.345 3.995 0.425 ;
        RECT 4.285 0.425 4.685 0.675 ;
        RECT 6.815 0.595 6.985 0.765 ;
        RECT 4.975 0.425 6.985 0.595 ;
        RECT 8.655 0.595 8.825 0.765 ;
        RECT 8.655 0.425 9.595 0.595 ;
        RECT 4.285 0.345 4.455 0.425 ;
      LAYER met1 ;
        RECT 1.235 5.000 1.525 5.045 ;
        RECT 1.080 4.815 1.525 5.000 ;
        RECT 3.535 5.000 3.825 5.045 ;
        RECT 5.145 5.000 5.435 5.045 ;
        RECT 6.525 5.000 6.815 5.045 ;
        RECT 3.535 4.860 5.435 5.000 ;
        RECT 3.535 4.815 3.825 4.860 ;
        RECT 5.145 4.815 5.435 4.860 ;
        RECT 5.680 4.860 6.815 5.000 ;
        RECT 1.080 4.365 1.220 4.815 ;
        RECT 5.680 4.660 5.820 4.860 ;
        RECT 6.525 4.815 6.815 4.860 ;
        RECT 7.445 4.815 7.735 5.045 ;
        RECT 7.520 4.660 7.660 4.815 ;
        RECT 4.530 4.520 5.820 4.660 ;
        RECT 6.600 4.520 7.660 4.660 ;
        RECT 4.530 4.365 4.670 4.520 ;
        RECT 1.005 4.135 1.295 4.365 ;
        RECT 4.455 4.135 4.745 4.365 ;
        RECT 6.600 4.320 6.740 4.520 ;
        RECT 6.370 4.180 6.740 4.320 ;
        RECT 6.370 3.685 6.510 4.180 ;
        RECT 6.985 4.135 7.275 4.365 ;
        RECT 7.060 3.980 7.200 4.135 ;
        RECT 6.830 3.840 7.200 3.980 ;
        RECT 6.830 3.685 6.970 3.840 ;
        RECT 8.595 3.795 8.885 4.025 ;
        RECT 1.465 3.640 1.755 3.685 ;
        RECT 5.145 3.640 5.435 3.685 ;
        RECT 1.465 3.500 5.435 3.640 ;
        RECT 1.465 3.455 1.755 3.500 ;
        RECT 5.145 3.455 5.435 3.500 ;
        RECT 6.295 3.455 6.585 3.685 ;
        RECT 6.755 3.455 7.045 3.685 ;
        RECT 7.215 3.640 7.505 3.685 ;
        RECT 8.670 3.640 8.810 3.795 ;
        RECT 7.215 3.500 8.810 3.640 ;
        RECT 7.215 3.455 7.505 3.500 ;
        RECT 2.615 3.300 2.905 3.345 ;
        RECT 3.535 3.300 3.825 3.345 ;
        RECT 2.615 3.160 3.825 3.300 ;
        RECT 2.615 3.115 2.905 3.160 ;
        RECT 3.535 3.115 3.825 3.160 ;
        RECT 3.535 2.095 3.825 2.325 ;
        RECT 5.145 2.280 5.435 2.325 ;
        RECT 5.145 2.140 5.820 2.280 ;
        RECT 5.145 2.095 5.435 2.140 ;
        RECT 2.155 1.755 2.445 1.985 ;
        RECT 2.230 0.965 2.370 1.755 ;
        RECT 3.610 1.645 3.750 2.095 ;
        RECT 5.680 1.940 5.820 2.140 ;
        RECT 8.135 1.940 8.425 1.985 ;
        RECT 5.680 1.800 8.425 1.940 ;
        RECT 8.135 1.755 8.425 1.800 ;
        RECT 3.535 1.600 3.825 1.645 ;
        RECT 5.605 1.600 5.895 1.645 ;
        RECT 3.535 1.460 5.895 1.600 ;
        RECT 3.535 1.415 3.825 1.460 ;
        RECT 5.605 1.415 5.895 1.460 ;
        RECT 2.155 0.920 2.445 0.965 ;
        RECT 5.375 0.920 5.665 0.965 ;
        RECT 2.155 0.780 5.665 0.920 ;
        RECT 2.155 0.735 2.445 0.780 ;
        RECT 5.375 0.735 5.665 0.780 ;
        RECT 3.075 0.580 3.365 0.625 ;
        RECT 4.915 0.580 5.205 0.625 ;
        RECT 3.075 0.440 5.205 0.580 ;
        RECT 3.075 0.395 3.365 0.440 ;
        RECT 4.915 0.395 5.205 0.440 ;
      LAYER mcon ;
        RECT 0.145 5.355 0.315 5.525 ;
        RECT 0.605 5.355 0.775 5.525 ;
        RECT 1.065 5.355 1.235 5.525 ;
        RECT 1.525 5.355 1.695 5.525 ;
        RECT 1.985 5.355 2.155 5.525 ;
        RECT 2.445 5.355 2.615 5.525 ;
        RECT 2.905 5.355 3.075 5.525 ;
        RECT 3.365 5.355 3.535 5.525 ;
        RECT 3.825 5.355 3.995 5.525 ;
        RECT 4.285 5.355 4.455 5.525 ;
        RECT 4.745 5.355 4.915 5.525 ;
        RECT 5.205 5.355 5.375 5.525 ;
        RECT 5.665 5.355 5.835 5.525 ;
        RECT 6.125 5.355 6.295 5.525 ;
        RECT 6.585 5.355 6.755 5.525 ;
        RECT 7.045 5.355 7.215 5.525 ;
        RECT 7.505 5.355 7.675 5.525 ;
        RECT 7.965 5.355 8.135 5.525 ;
        RECT 8.425 5.355 8.595 5.525 ;
        RECT 8.885 5.355 9.055 5.525 ;
        RECT 9.345 5.355 9.515 5.525 ;
        RECT 9.805 5.355 9.975 5.525 ;
        RECT 1.295 4.845 1.465 5.015 ;
        RECT 1.065 4.165 1.235 4.335 ;
        RECT 1.525 3.485 1.695 3.655 ;
        RECT 0.835 3.145 1.005 3.315 ;
        RECT 0.375 2.125 0.545 2.295 ;
        RECT 1.525 2.125 1.695 2.295 ;
        RECT 3.595 4.845 3.765 5.015 ;
        RECT 5.205 4.845 5.375 5.015 ;
        RECT 6.585 4.845 6.755 5.015 ;
        RECT 7.505 4.845 7.675 5.015 ;
        RECT 4.515 4.190 4.685 4.335 ;
        RECT 4.515 4.165 4.685 4.190 ;
        RECT 7.045 4.165 7.215 4.335 ;
        RECT 2.675 3.145 2.845 3.315 ;
        RECT 2.675 2.125 2.845 2.295 ;
        RECT 5.205 3.485 5.375 3.655 ;
        RECT 6.355 3.485 6.525 3.655 ;
        RECT 3.595 3.145 3.765 3.315 ;
        RECT 4.745 3.145 4.915 3.315 ;
        RECT 5.895 3.145 6.065 3.315 ;
        RECT 6.815 3.485 6.985 3.655 ;
        RECT 7.275 3.485 7.445 3.655 ;
        RECT 8.655 3.825 8.825 3.995 ;
        RECT 8.195 3.145 8.365 3.315 ;
        RECT 8.885 3.145 9.055 3.315 ;
        RECT 3.595 2.125 3.765 2.295 ;
        RECT 5.205 2.125 5.375 2.295 ;
        RECT 2.215 1.785 2.385 1.955 ;
        RECT 3.595 1.445 3.765 1.615 ;
        RECT 3.135 1.105 3.305 1.275 ;
        RECT 2.215 0.765 2.385 0.935 ;
        RECT 6.815 2.125 6.985 2.295 ;
        RECT 9.345 2.125 9.515 2.295 ;
        RECT 8.195 1.785 8.365 1.955 ;
        RECT 5.665 1.445 5.835 1.615 ;
        RECT 5.435 0.765 5.605 0.935 ;
        RECT 8.885 1.105 9.055 1.275 ;
        RECT 3.135 0.425 3.305 0.595 ;
        RECT 4.975 0.425 5.145 0.595 ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 3.365 -0.085 3.535 0.085 ;
        RECT 3.825 -0.085 3.995 0.085 ;
        RECT 4.285 -0.085 4.455 0.085 ;
        RECT 4.745 -0.085 4.915 0.085 ;
        RECT 5.205 -0.085 5.375 0.085 ;
        RECT 5.665 -0.085 5.835 0.085 ;
        RECT 6.125 -0.085 6.295 0.085 ;
        RECT 6.585 -0.085 6.755 0.085 ;
        RECT 7.045 -0.085 7.215 0.085 ;
        RECT 7.505 -0.085 7.675 0.085 ;
        RECT 7.965 -0.085 8.135 0.085 ;
        RECT 8.425 -0.085 8.595 0.085 ;
        RECT 8.885 -0.085 9.055 0.085 ;
        RECT 9.345 -0.085 9.515 0.085 ;
        RECT 9.805 -0.085 9.975 0.085 ;
  END
END knurl__edff_1

MACRO knurl__sdff_1
  CLASS CORE ;
  FOREIGN knurl__sdff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.740 BY 5.440 ;
  SYMMETRY X Y ;
  SITE knurl_dh ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.250 0.775 1.275 ;
        RECT 0.525 1.080 0.855 1.250 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.159000 ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.250 4.455 1.275 ;
        RECT 4.205 1.080 4.535 1.250 ;
        RECT 4.285 0.765 4.455 1.080 ;
    END
  END D
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.159000 ;
    PORT
      LAYER li1 ;
        RECT 6.355 1.250 6.525 1.275 ;
        RECT 6.275 1.080 6.605 1.250 ;
        RECT 6.355 0.935 6.605 1.080 ;
        RECT 6.355 0.765 6.755 0.935 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.285000 ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.250 3.075 1.275 ;
        RECT 4.745 1.250 5.145 1.275 ;
        RECT 2.825 1.080 3.155 1.250 ;
        RECT 4.745 1.105 5.225 1.250 ;
        RECT 4.895 1.080 5.225 1.105 ;
      LAYER met1 ;
        RECT 2.845 1.260 3.135 1.305 ;
        RECT 4.685 1.260 4.975 1.305 ;
        RECT 2.845 1.120 4.975 1.260 ;
        RECT 2.845 1.075 3.135 1.120 ;
        RECT 4.685 1.075 4.975 1.120 ;
    END
  END SCE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.462000 ;
    PORT
      LAYER li1 ;
        RECT 7.505 5.015 7.675 5.095 ;
        RECT 7.505 4.765 7.905 5.015 ;
        RECT 7.675 4.675 7.905 4.765 ;
        RECT 7.735 3.995 7.905 4.675 ;
        RECT 7.505 3.825 7.905 3.995 ;
        RECT 7.505 3.065 7.675 3.825 ;
    END
  END Q
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.835 3.065 1.005 3.395 ;
        RECT 5.585 3.145 5.915 3.315 ;
        RECT 7.045 3.065 7.215 3.395 ;
        RECT 0.375 2.045 0.545 2.375 ;
        RECT 1.525 2.045 1.695 2.375 ;
        RECT 2.675 2.045 2.845 2.375 ;
        RECT 5.125 2.125 5.455 2.295 ;
      LAYER met1 ;
        RECT 0.775 2.960 1.065 3.345 ;
        RECT 5.605 2.960 5.895 3.345 ;
        RECT 6.985 2.960 7.275 3.345 ;
        RECT 0.000 2.480 8.740 2.960 ;
        RECT 0.315 2.095 0.605 2.480 ;
        RECT 1.465 2.095 1.755 2.480 ;
        RECT 2.615 2.095 2.905 2.480 ;
        RECT 5.145 2.095 5.435 2.480 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.375 0.085 0.545 0.675 ;
        RECT 1.525 0.085 1.695 0.675 ;
        RECT 3.135 0.085 3.305 0.675 ;
        RECT 6.505 0.425 6.835 0.595 ;
        RECT 6.585 0.085 6.755 0.425 ;
        RECT 0.000 -0.085 8.740 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 8.740 0.240 ;
    END
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 8.740 5.525 ;
        RECT 0.835 4.765 1.005 5.355 ;
        RECT 5.665 5.015 5.835 5.355 ;
        RECT 5.585 4.845 5.915 5.015 ;
        RECT 7.045 4.765 7.215 5.355 ;
      LAYER met1 ;
        RECT 0.000 5.200 8.740 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.180 1.305 8.920 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.740 0.965 ;
    END
  END VNB
  OBS
      LAYER pwell ;
        RECT 0.000 4.475 8.740 5.440 ;
      LAYER li1 ;
        RECT 0.375 5.015 0.545 5.095 ;
        RECT 3.135 5.015 3.305 5.095 ;
        RECT 0.145 4.765 0.545 5.015 ;
        RECT 1.985 4.845 2.465 5.015 ;
        RECT 2.675 4.845 3.305 5.015 ;
        RECT 3.135 4.765 3.305 4.845 ;
        RECT 3.595 5.015 3.765 5.095 ;
        RECT 3.595 4.845 5.375 5.015 ;
        RECT 6.275 4.845 6.755 5.015 ;
        RECT 3.595 4.765 3.765 4.845 ;
        RECT 0.145 4.675 0.375 4.765 ;
        RECT 0.145 3.995 0.315 4.675 ;
        RECT 1.295 4.505 1.695 4.675 ;
        RECT 5.895 4.505 6.295 4.675 ;
        RECT 1.295 4.360 1.545 4.505 ;
        RECT 6.045 4.360 6.295 4.505 ;
        RECT 0.525 4.190 0.855 4.360 ;
        RECT 1.215 4.335 1.545 4.360 ;
        RECT 1.905 4.335 2.235 4.360 ;
        RECT 1.065 4.190 1.545 4.335 ;
        RECT 0.605 4.165 0.775 4.190 ;
        RECT 1.065 4.165 1.465 4.190 ;
        RECT 1.755 4.165 2.385 4.335 ;
        RECT 2.595 4.190 2.925 4.360 ;
        RECT 3.285 4.335 3.615 4.360 ;
        RECT 2.675 4.165 2.845 4.190 ;
        RECT 3.135 4.165 3.765 4.335 ;
        RECT 3.975 4.190 4.305 4.360 ;
        RECT 4.665 4.335 4.995 4.360 ;
        RECT 4.515 4.190 4.995 4.335 ;
        RECT 5.355 4.335 5.685 4.360 ;
        RECT 5.355 4.190 5.835 4.335 ;
        RECT 6.045 4.190 6.375 4.360 ;
        RECT 4.055 4.165 4.225 4.190 ;
        RECT 4.515 4.165 4.915 4.190 ;
        RECT 5.435 4.165 5.835 4.190 ;
        RECT 6.125 4.165 6.295 4.190 ;
        RECT 1.065 3.995 1.235 4.165 ;
        RECT 0.145 3.825 1.235 3.995 ;
        RECT 0.375 3.065 0.545 3.825 ;
        RECT 1.755 2.975 1.925 4.165 ;
        RECT 2.215 3.995 2.385 4.165 ;
        RECT 3.135 3.995 3.305 4.165 ;
        RECT 2.215 3.825 3.305 3.995 ;
        RECT 3.595 3.995 3.765 4.165 ;
        RECT 4.515 3.995 4.685 4.165 ;
        RECT 5.665 3.995 5.835 4.165 ;
        RECT 6.585 3.995 6.755 4.845 ;
        RECT 7.195 4.335 7.525 4.360 ;
        RECT 7.045 4.190 7.525 4.335 ;
        RECT 7.045 4.165 7.445 4.190 ;
        RECT 7.045 3.995 7.215 4.165 ;
        RECT 3.595 3.825 4.685 3.995 ;
        RECT 4.975 3.825 5.375 3.995 ;
        RECT 5.665 3.825 7.215 3.995 ;
        RECT 5.205 3.655 5.375 3.825 ;
        RECT 2.215 3.485 3.075 3.655 ;
        RECT 2.905 3.315 3.075 3.485 ;
        RECT 2.825 3.145 3.535 3.315 ;
        RECT 3.825 3.065 3.995 3.655 ;
        RECT 4.285 3.065 4.455 3.655 ;
        RECT 4.745 3.485 6.295 3.655 ;
        RECT 1.755 2.805 2.155 2.975 ;
        RECT 0.835 1.615 1.005 2.375 ;
        RECT 1.985 2.045 2.155 2.805 ;
        RECT 4.745 2.635 4.915 3.485 ;
        RECT 6.585 3.315 6.755 3.825 ;
        RECT 5.205 2.975 5.375 3.315 ;
        RECT 6.275 3.145 6.755 3.315 ;
        RECT 5.205 2.805 6.755 2.975 ;
        RECT 3.595 2.465 4.915 2.635 ;
        RECT 6.585 2.635 6.755 2.805 ;
        RECT 6.585 2.465 7.445 2.635 ;
        RECT 3.135 2.045 3.305 2.375 ;
        RECT 3.595 2.125 3.765 2.465 ;
        RECT 7.275 2.295 7.445 2.465 ;
        RECT 3.975 2.125 4.915 2.295 ;
        RECT 5.665 2.125 6.985 2.295 ;
        RECT 7.195 2.125 7.675 2.295 ;
        RECT 1.985 1.955 2.215 2.045 ;
        RECT 3.135 1.955 3.365 2.045 ;
        RECT 6.815 1.955 6.985 2.125 ;
        RECT 7.965 1.955 8.135 3.655 ;
        RECT 1.985 1.785 2.385 1.955 ;
        RECT 3.135 1.785 6.295 1.955 ;
        RECT 6.815 1.785 7.445 1.955 ;
        RECT 2.215 1.615 2.385 1.785 ;
        RECT 0.835 1.445 1.235 1.615 ;
        RECT 1.065 1.275 1.235 1.445 ;
        RECT 1.755 1.275 1.925 1.615 ;
        RECT 1.065 1.250 1.925 1.275 ;
        RECT 2.215 1.445 3.535 1.615 ;
        RECT 1.065 1.105 2.005 1.250 ;
        RECT 1.065 0.765 1.235 1.105 ;
        RECT 1.675 1.080 2.005 1.105 ;
        RECT 2.215 0.765 2.385 1.445 ;
        RECT 3.825 1.275 3.995 1.785 ;
        RECT 4.285 1.445 6.985 1.615 ;
        RECT 7.275 1.445 7.445 1.785 ;
        RECT 7.735 1.785 8.135 1.955 ;
        RECT 6.815 1.275 6.985 1.445 ;
        RECT 3.595 1.250 3.995 1.275 ;
        RECT 5.665 1.250 6.065 1.275 ;
        RECT 3.515 1.105 3.995 1.250 ;
        RECT 5.585 1.105 6.065 1.250 ;
        RECT 6.815 1.250 7.215 1.275 ;
        RECT 7.735 1.250 7.905 1.785 ;
        RECT 6.815 1.105 7.295 1.250 ;
        RECT 3.515 1.080 3.845 1.105 ;
        RECT 5.585 1.080 5.915 1.105 ;
        RECT 6.965 1.080 7.295 1.105 ;
        RECT 7.655 1.080 7.985 1.250 ;
        RECT 1.005 0.675 1.235 0.765 ;
        RECT 2.155 0.675 2.385 0.765 ;
        RECT 0.835 0.425 1.235 0.675 ;
        RECT 1.985 0.425 2.385 0.675 ;
        RECT 0.835 0.345 1.005 0.425 ;
        RECT 1.985 0.345 2.155 0.425 ;
        RECT 2.675 0.345 2.845 0.675 ;
        RECT 3.595 0.425 3.765 1.080 ;
        RECT 8.195 0.765 8.365 1.615 ;
        RECT 8.135 0.675 8.365 0.765 ;
        RECT 7.505 0.595 7.675 0.675 ;
        RECT 4.435 0.425 5.375 0.595 ;
        RECT 7.275 0.425 7.675 0.595 ;
        RECT 7.505 0.345 7.675 0.425 ;
        RECT 7.965 0.425 8.365 0.675 ;
        RECT 7.965 0.345 8.135 0.425 ;
      LAYER met1 ;
        RECT 1.925 5.000 2.215 5.045 ;
        RECT 2.615 5.000 2.905 5.045 ;
        RECT 0.850 4.860 2.215 5.000 ;
        RECT 0.850 4.365 0.990 4.860 ;
        RECT 1.925 4.815 2.215 4.860 ;
        RECT 2.460 4.815 2.905 5.000 ;
        RECT 5.145 5.000 5.435 5.045 ;
        RECT 5.145 4.860 6.050 5.000 ;
        RECT 5.145 4.815 5.590 4.860 ;
        RECT 1.465 4.660 1.755 4.705 ;
        RECT 2.460 4.660 2.600 4.815 ;
        RECT 1.465 4.520 2.600 4.660 ;
        RECT 1.465 4.475 1.755 4.520 ;
        RECT 0.545 4.135 0.990 4.365 ;
        RECT 0.620 3.840 0.990 4.135 ;
        RECT 2.230 3.980 2.370 4.520 ;
        RECT 2.615 4.320 2.905 4.365 ;
        RECT 3.995 4.320 4.285 4.365 ;
        RECT 2.615 4.180 4.285 4.320 ;
        RECT 2.615 4.135 2.905 4.180 ;
        RECT 3.995 4.135 4.285 4.180 ;
        RECT 4.070 3.980 4.210 4.135 ;
        RECT 4.915 3.980 5.205 4.025 ;
        RECT 2.230 3.840 3.520 3.980 ;
        RECT 4.070 3.840 5.205 3.980 ;
        RECT 0.850 3.640 0.990 3.840 ;
        RECT 2.155 3.640 2.445 3.685 ;
        RECT 0.850 3.500 2.445 3.640 ;
        RECT 3.380 3.640 3.520 3.840 ;
        RECT 4.915 3.795 5.205 3.840 ;
        RECT 3.765 3.640 4.055 3.685 ;
        RECT 3.380 3.500 4.055 3.640 ;
        RECT 2.155 3.455 2.445 3.500 ;
        RECT 3.765 3.455 4.055 3.500 ;
        RECT 4.225 3.640 4.515 3.685 ;
        RECT 5.450 3.640 5.590 4.815 ;
        RECT 5.910 4.705 6.050 4.860 ;
        RECT 5.835 4.475 6.125 4.705 ;
        RECT 4.225 3.500 5.590 3.640 ;
        RECT 6.065 3.640 6.355 3.685 ;
        RECT 7.905 3.640 8.195 3.685 ;
        RECT 6.065 3.500 8.195 3.640 ;
        RECT 4.225 3.455 4.515 3.500 ;
        RECT 6.065 3.455 6.355 3.500 ;
        RECT 7.905 3.455 8.195 3.500 ;
        RECT 3.305 3.300 3.595 3.345 ;
        RECT 5.145 3.300 5.435 3.345 ;
        RECT 3.305 3.160 5.435 3.300 ;
        RECT 3.305 3.115 3.595 3.160 ;
        RECT 5.145 3.115 5.435 3.160 ;
        RECT 3.535 2.280 3.825 2.325 ;
        RECT 3.150 2.140 3.825 2.280 ;
        RECT 3.150 1.940 3.290 2.140 ;
        RECT 3.535 2.095 3.825 2.140 ;
        RECT 4.685 2.095 4.975 2.325 ;
        RECT 5.605 2.095 5.895 2.325 ;
        RECT 7.445 2.095 7.735 2.325 ;
        RECT 1.770 1.800 3.290 1.940 ;
        RECT 4.760 1.940 4.900 2.095 ;
        RECT 5.680 1.940 5.820 2.095 ;
        RECT 4.760 1.800 5.820 1.940 ;
        RECT 1.770 1.645 1.910 1.800 ;
        RECT 1.695 1.415 1.985 1.645 ;
        RECT 3.305 1.600 3.595 1.645 ;
        RECT 4.225 1.600 4.515 1.645 ;
        RECT 3.305 1.460 4.515 1.600 ;
        RECT 3.305 1.415 3.595 1.460 ;
        RECT 4.225 1.415 4.515 1.460 ;
        RECT 5.220 0.625 5.360 1.800 ;
        RECT 6.065 1.755 6.355 1.985 ;
        RECT 7.520 1.940 7.660 2.095 ;
        RECT 7.520 1.800 7.890 1.940 ;
        RECT 6.140 1.600 6.280 1.755 ;
        RECT 5.910 1.460 6.280 1.600 ;
        RECT 5.910 1.305 6.050 1.460 ;
        RECT 7.215 1.415 7.505 1.645 ;
        RECT 7.750 1.600 7.890 1.800 ;
        RECT 8.135 1.600 8.425 1.645 ;
        RECT 7.750 1.460 8.425 1.600 ;
        RECT 8.135 1.415 8.425 1.460 ;
        RECT 5.835 1.075 6.125 1.305 ;
        RECT 7.290 0.625 7.430 1.415 ;
        RECT 2.615 0.580 2.905 0.625 ;
        RECT 3.535 0.580 3.825 0.625 ;
        RECT 2.615 0.440 3.825 0.580 ;
        RECT 2.615 0.395 2.905 0.440 ;
        RECT 3.535 0.395 3.825 0.440 ;
        RECT 5.145 0.395 5.435 0.625 ;
        RECT 7.215 0.395 7.505 0.625 ;
      LAYER mcon ;
        RECT 0.145 5.355 0.315 5.525 ;
        RECT 0.605 5.355 0.775 5.525 ;
        RECT 1.065 5.355 1.235 5.525 ;
        RECT 1.525 5.355 1.695 5.525 ;
        RECT 1.985 5.355 2.155 5.525 ;
        RECT 2.445 5.355 2.615 5.525 ;
        RECT 2.905 5.355 3.075 5.525 ;
        RECT 3.365 5.355 3.535 5.525 ;
        RECT 3.825 5.355 3.995 5.525 ;
        RECT 4.285 5.355 4.455 5.525 ;
        RECT 4.745 5.355 4.915 5.525 ;
        RECT 5.205 5.355 5.375 5.525 ;
        RECT 5.665 5.355 5.835 5.525 ;
        RECT 6.125 5.355 6.295 5.525 ;
        RECT 6.585 5.355 6.755 5.525 ;
        RECT 7.045 5.355 7.215 5.525 ;
        RECT 7.505 5.355 7.675 5.525 ;
        RECT 7.965 5.355 8.135 5.525 ;
        RECT 8.425 5.355 8.595 5.525 ;
        RECT 1.985 4.845 2.155 5.015 ;
        RECT 2.675 4.845 2.845 5.015 ;
        RECT 5.205 4.845 5.375 5.015 ;
        RECT 1.525 4.505 1.695 4.675 ;
        RECT 5.895 4.505 6.065 4.675 ;
        RECT 0.605 4.190 0.775 4.335 ;
        RECT 2.675 4.190 2.845 4.335 ;
        RECT 4.055 4.190 4.225 4.335 ;
        RECT 0.605 4.165 0.775 4.190 ;
        RECT 2.675 4.165 2.845 4.190 ;
        RECT 4.055 4.165 4.225 4.190 ;
        RECT 0.835 3.145 1.005 3.315 ;
        RECT 4.975 3.825 5.145 3.995 ;
        RECT 2.215 3.485 2.385 3.655 ;
        RECT 3.825 3.485 3.995 3.655 ;
        RECT 3.365 3.145 3.535 3.315 ;
        RECT 4.285 3.485 4.455 3.655 ;
        RECT 6.125 3.485 6.295 3.655 ;
        RECT 0.375 2.125 0.545 2.295 ;
        RECT 1.525 2.125 1.695 2.295 ;
        RECT 5.205 3.145 5.375 3.315 ;
        RECT 5.665 3.145 5.835 3.315 ;
        RECT 7.045 3.145 7.215 3.315 ;
        RECT 7.965 3.485 8.135 3.655 ;
        RECT 2.675 2.125 2.845 2.295 ;
        RECT 3.595 2.125 3.765 2.295 ;
        RECT 4.745 2.125 4.915 2.295 ;
        RECT 5.205 2.125 5.375 2.295 ;
        RECT 5.665 2.125 5.835 2.295 ;
        RECT 7.505 2.125 7.675 2.295 ;
        RECT 6.125 1.785 6.295 1.955 ;
        RECT 1.755 1.445 1.925 1.615 ;
        RECT 3.365 1.445 3.535 1.615 ;
        RECT 4.285 1.445 4.455 1.615 ;
        RECT 7.275 1.445 7.445 1.615 ;
        RECT 2.905 1.250 3.075 1.275 ;
        RECT 2.905 1.105 3.075 1.250 ;
        RECT 4.745 1.105 4.915 1.275 ;
        RECT 5.895 1.105 6.065 1.275 ;
        RECT 8.195 1.445 8.365 1.615 ;
        RECT 2.675 0.425 2.845 0.595 ;
        RECT 3.595 0.425 3.765 0.595 ;
        RECT 5.205 0.425 5.375 0.595 ;
        RECT 7.275 0.425 7.445 0.595 ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 3.365 -0.085 3.535 0.085 ;
        RECT 3.825 -0.085 3.995 0.085 ;
        RECT 4.285 -0.085 4.455 0.085 ;
        RECT 4.745 -0.085 4.915 0.085 ;
        RECT 5.205 -0.085 5.375 0.085 ;
        RECT 5.665 -0.085 5.835 0.085 ;
        RECT 6.125 -0.085 6.295 0.085 ;
        RECT 6.585 -0.085 6.755 0.085 ;
        RECT 7.045 -0.085 7.215 0.085 ;
        RECT 7.505 -0.085 7.675 0.085 ;
        RECT 7.965 -0.085 8.135 0.085 ;
        RECT 8.425 -0.085 8.595 0.085 ;
  END
END knurl__sdff_1

END LIBRARY
