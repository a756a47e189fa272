MACRO ugdc__ls_lh_1
  CLASS CORE ;
  ORIGIN 0.000000 0.000000 ;
  SIZE 7.200000 BY 3.330000 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.370000 1.235000 0.540000 1.935000 ;
    END
  END A
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000000 1.525000 7.200000 1.805000 ;
    END
  END VDDL
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000000 -0.245000 7.200000 0.245000 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000000 0.000000 0.250000 0.250000 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000000 3.080000 0.250000 3.330000 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000000 3.085000 7.200000 3.575000 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.450000 0.595000 6.620000 2.425000 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000000 -0.085000 7.200000 0.085000 ;
      RECT 0.000000 3.245000 7.200000 3.415000 ;
      RECT 0.240000 -0.085000 0.410000 0.645000 ;
      RECT 0.240000 0.405000 0.410000 0.735000 ;
      RECT 0.370000 1.155000 0.540000 1.485000 ;
      RECT 0.670000 0.405000 0.840000 0.735000 ;
      RECT 0.670000 0.505000 1.850000 0.675000 ;
      RECT 1.680000 0.445000 1.850000 0.775000 ;
      RECT 2.110000 0.445000 2.280000 0.775000 ;
      RECT 2.110000 0.525000 2.820000 0.695000 ;
      RECT 2.650000 0.445000 2.820000 0.775000 ;
      RECT 2.650000 0.525000 2.820000 1.685000 ;
      RECT 2.650000 1.435000 2.820000 1.765000 ;
      RECT 3.440000 0.425000 3.610000 1.095000 ;
      RECT 3.440000 0.875000 3.610000 2.685000 ;
      RECT 3.440000 2.435000 3.610000 2.765000 ;
      RECT 3.870000 -0.085000 4.040000 0.645000 ;
      RECT 3.870000 0.425000 4.040000 1.095000 ;
      RECT 4.085000 1.285000 4.255000 1.615000 ;
      RECT 4.300000 0.425000 4.470000 1.095000 ;
      RECT 4.300000 0.435000 4.470000 0.765000 ;
      RECT 4.550000 1.885000 4.720000 2.215000 ;
      RECT 4.550000 1.955000 4.720000 2.490000 ;
      RECT 4.550000 2.240000 4.720000 2.570000 ;
      RECT 4.625000 1.365000 4.955000 1.535000 ;
      RECT 4.705000 1.365000 5.055000 1.535000 ;
      RECT 4.885000 1.285000 5.055000 1.615000 ;
      RECT 4.980000 1.885000 5.150000 2.215000 ;
      RECT 4.980000 1.975000 5.150000 3.415000 ;
      RECT 5.235000 1.365000 5.565000 1.535000 ;
      RECT 5.315000 1.365000 5.645000 1.535000 ;
      RECT 5.395000 1.365000 5.725000 1.535000 ;
      RECT 5.410000 1.885000 5.580000 2.215000 ;
      RECT 5.410000 1.955000 5.580000 2.685000 ;
      RECT 5.410000 2.435000 5.580000 2.765000 ;
      RECT 6.020000 -0.085000 6.190000 0.645000 ;
      RECT 6.020000 0.515000 6.190000 0.845000 ;
      RECT 6.020000 2.005000 6.190000 2.675000 ;
      RECT 6.020000 2.555000 6.190000 3.415000 ;
      RECT 6.110000 1.285000 6.280000 1.615000 ;
      RECT 6.450000 0.515000 6.620000 0.845000 ;
      RECT 6.450000 2.005000 6.620000 2.675000 ;
    LAYER met1 ;
      RECT 1.650000 0.465000 1.880000 0.755000 ;
      RECT 1.695000 0.610000 1.835000 1.170000 ;
      RECT 1.695000 1.030000 4.240000 1.170000 ;
      RECT 2.605000 1.505000 2.865000 1.825000 ;
      RECT 2.620000 1.455000 2.850000 1.745000 ;
      RECT 3.410000 2.455000 3.640000 2.745000 ;
      RECT 3.455000 2.600000 3.595000 2.775000 ;
      RECT 3.455000 2.705000 6.265000 2.845000 ;
      RECT 4.055000 1.030000 4.285000 1.450000 ;
      RECT 4.055000 1.305000 4.285000 1.595000 ;
      RECT 4.270000 0.455000 4.500000 0.745000 ;
      RECT 4.385000 0.455000 4.705000 0.745000 ;
      RECT 4.520000 2.260000 4.750000 2.550000 ;
      RECT 4.565000 0.530000 4.705000 2.405000 ;
      RECT 4.565000 0.855000 5.630000 0.995000 ;
      RECT 4.855000 1.305000 5.085000 1.595000 ;
      RECT 4.900000 1.450000 5.040000 2.775000 ;
      RECT 5.380000 2.455000 5.610000 2.745000 ;
      RECT 5.425000 2.600000 5.565000 2.775000 ;
      RECT 5.445000 1.305000 5.675000 1.595000 ;
      RECT 5.490000 0.855000 5.630000 1.450000 ;
      RECT 6.080000 1.305000 6.310000 1.595000 ;
      RECT 6.125000 1.450000 6.265000 2.775000 ;
    LAYER met2 ;
      RECT 2.605000 1.505000 2.865000 1.825000 ;
  END
END ugdc__ls_lh_1
