/*
 * benchwire_sky130A_tt_025C_1v80: benchwire's own cells, characterised with ngspice-45.
 * Models: sky130A libs.tech/combined/continuous (BSIM4), subset of sky130_fd_pr subcircuits, corner tt_025C_1v80.
 * Netlists: Magic-extracted with parasitic capacitance (.rc.spice).
 * Header conventions read from sky130_fd_sc_hd__tt_025C_1v80.lib.
 * bw_inv_1 characterised by the run at commit a19b1c0238df, 2026-12-16T18:27:31Z; kit sky130A, model files sha256 940ef38a9b88b660; ngspice-45.
 * Written by the run at commit a19b1c0238df, 2026-12-16T18:27:31Z; kit sky130A, model files sha256 940ef38a9b88b660; ngspice-45.
 */
library (benchwire_sky130A_tt_025C_1v80) {
  technology ("cmos");
  delay_model : table_lookup;
  bus_naming_style : "%s[%d]";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  default_max_transition : 1.5;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_operating_conditions : tt_025C_1v80;
  operating_conditions (tt_025C_1v80) {
    process : 1;
    voltage : 1.8;
    temperature : 25;
    tree_type : balanced_tree;
  }
  voltage_map (VSS, 0);
  voltage_map (KAPWR, 1.8);
  voltage_map (LOWLVPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
  voltage_map (VPWRIN, 1.8);
  lu_table_template (bw_del_12x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.008397748, 0.01410443, 0.0236891, 0.03978702, 0.06682427, 0.1122347, 0.1885037, 0.3166013, 0.5317476, 0.8930966, 1.5");
    index_2 ("0.0005, 0.001050613, 0.002207577, 0.004638621, 0.009746794, 0.02048023, 0.0430336, 0.09042336, 0.19");
  }
  cell (bw_inv_1) {
    area : 3.7536;
    cell_footprint : "bw_inv";
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
      related_bias_pin : VNB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
      physical_connection : device_layer;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
      physical_connection : device_layer;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
      related_bias_pin : VPB;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.002432719;
      rise_capacitance : 0.002432677;
      fall_capacitance : 0.002432761;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "(!A)";
      max_capacitance : 0.19;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (bw_del_12x9) {
          index_1 ("0.005, 0.008397748, 0.01410443, 0.0236891, 0.03978702, 0.06682427, 0.1122347, 0.1885037, 0.3166013, 0.5317476, 0.8930966, 1.5");
          index_2 ("0.0005, 0.001050613, 0.002207577, 0.004638621, 0.009746794, 0.02048023, 0.0430336, 0.09042336, 0.19");
          values ("0.02327195, 0.02771993, 0.03671682, 0.05505127, 0.09295773, 0.1721294, 0.3381921, 0.6869672, 1.41974", \
            "0.02428615, 0.02875907, 0.03783874, 0.05630702, 0.09434447, 0.1736078, 0.3397234, 0.6885262, 1.421313", \
            "0.02639968, 0.03084306, 0.03994324, 0.05851936, 0.09671086, 0.1761036, 0.3423011, 0.6911484, 1.423958", \
            "0.03044114, 0.03480782, 0.04384123, 0.06244348, 0.1007698, 0.1803233, 0.3466396, 0.6955568, 1.428403", \
            "0.03772927, 0.04198769, 0.05088452, 0.06939269, 0.1077659, 0.1874752, 0.3539465, 0.7029674, 1.435872", \
            "0.04938738, 0.05440184, 0.06326922, 0.08157678, 0.1198476, 0.1996334, 0.3662688, 0.7154306, 1.448423", \
            "0.06499733, 0.07164868, 0.08332548, 0.1026272, 0.1406458, 0.220344, 0.387083, 0.7364053, 1.469519", \
            "0.08618248, 0.09511982, 0.1107285, 0.13613, 0.1762076, 0.2556099, 0.4222823, 0.7717209, 1.504979", \
            "0.1149263, 0.126952, 0.1479619, 0.1819857, 0.233933, 0.3155249, 0.4818573, 0.831242, 1.564611", \
            "0.1545461, 0.1704831, 0.198576, 0.2443085, 0.3138284, 0.4156063, 0.5826577, 0.9316451, 1.664952", \
            "0.2108197, 0.231429, 0.2682604, 0.3291517, 0.4224909, 0.5583514, 0.7530005, 1.101088, 1.833908", \
            "0.2934683, 0.3195395, 0.3666991, 0.4461598, 0.5703963, 0.7527128, 1.011481, 1.387038, 2.118589");
        }
        cell_fall (bw_del_12x9) {
          index_1 ("0.005, 0.008397748, 0.01410443, 0.0236891, 0.03978702, 0.06682427, 0.1122347, 0.1885037, 0.3166013, 0.5317476, 0.8930966, 1.5");
          index_2 ("0.0005, 0.001050613, 0.002207577, 0.004638621, 0.009746794, 0.02048023, 0.0430336, 0.09042336, 0.19");
          values ("0.01199903, 0.0138787, 0.01772125, 0.02563653, 0.04211248, 0.07662034, 0.1490635, 0.3012482, 0.6210045", \
            "0.0131231, 0.01502959, 0.01891079, 0.02686575, 0.04337076, 0.07789582, 0.1503481, 0.3025371, 0.6222958", \
            "0.01509402, 0.01702001, 0.02093916, 0.02894269, 0.04548874, 0.08003983, 0.1525063, 0.3047026, 0.6244647", \
            "0.01841433, 0.02048826, 0.02442178, 0.0324666, 0.04906042, 0.08364676, 0.1561338, 0.3083408, 0.6281083", \
            "0.02235216, 0.02517554, 0.03014389, 0.03847379, 0.05509767, 0.08972111, 0.1622335, 0.3144549, 0.6342297", \
            "0.02676813, 0.03052988, 0.03715532, 0.04799399, 0.06534196, 0.09996992, 0.1724994, 0.3247339, 0.6445163", \
            "0.03131706, 0.03632549, 0.04514879, 0.05957892, 0.08184715, 0.1173043, 0.1898001, 0.3420276, 0.6618094", \
            "0.03510515, 0.04180926, 0.05357643, 0.07280163, 0.1023675, 0.1462275, 0.2190022, 0.3711395, 0.6908839", \
            "0.03638164, 0.04534396, 0.0610779, 0.08674406, 0.1261056, 0.184147, 0.2684365, 0.4202228, 0.7398047", \
            "0.0318498, 0.04380274, 0.06481271, 0.09911097, 0.1516365, 0.2287755, 0.3399137, 0.503173, 0.8222188", \
            "0.01562458, 0.03148212, 0.05942563, 0.1051618, 0.1753039, 0.278138, 0.4255013, 0.635592, 0.9613209", \
            "-0.02250973, -0.001658817, 0.03524018, 0.0959219, 0.1893931, 0.3266612, 0.5228416, 0.8006712, 1.195492");
        }
        rise_transition (bw_del_12x9) {
          index_1 ("0.005, 0.008397748, 0.01410443, 0.0236891, 0.03978702, 0.06682427, 0.1122347, 0.1885037, 0.3166013, 0.5317476, 0.8930966, 1.5");
          index_2 ("0.0005, 0.001050613, 0.002207577, 0.004638621, 0.009746794, 0.02048023, 0.0430336, 0.09042336, 0.19");
          values ("0.02016829, 0.02594555, 0.03808559, 0.06358982, 0.1171715, 0.2297503, 0.4662984, 0.963336, 2.007722", \
            "0.02016802, 0.02594616, 0.0380859, 0.06358987, 0.1171717, 0.2297504, 0.4662985, 0.9633361, 2.007722", \
            "0.02017028, 0.02594631, 0.03808635, 0.06359007, 0.1171719, 0.2297504, 0.4662986, 0.9633361, 2.007722", \
            "0.02017156, 0.02595077, 0.03808886, 0.06359173, 0.117172, 0.2297507, 0.4662988, 0.9633362, 2.007722", \
            "0.02140019, 0.0264901, 0.03809461, 0.0635924, 0.1171738, 0.2297517, 0.4662993, 0.9633362, 2.007722", \
            "0.02639097, 0.0305088, 0.04037469, 0.06380238, 0.1171777, 0.2297535, 0.4663, 0.9633369, 2.007722", \
            "0.03564781, 0.04025773, 0.04827348, 0.06825641, 0.1174862, 0.2297539, 0.4663003, 0.9633363, 2.007722", \
            "0.04833097, 0.05405468, 0.06430049, 0.08188378, 0.1242602, 0.2298169, 0.4663003, 0.9633367, 2.007722", \
            "0.06622213, 0.07381572, 0.08700975, 0.1088477, 0.1458959, 0.2383329, 0.466299, 0.9633371, 2.007722", \
            "0.0903661, 0.1008036, 0.1187222, 0.1473191, 0.1917385, 0.2704711, 0.4741899, 0.9633366, 2.007722", \
            "0.1227307, 0.136902, 0.161539, 0.2006225, 0.2588586, 0.3463032, 0.5185649, 0.9675481, 2.007722", \
            "0.1675445, 0.1859459, 0.2188402, 0.2724174, 0.3519507, 0.4655481, 0.635714, 1.022805, 2.007788");
        }
        fall_transition (bw_del_12x9) {
          index_1 ("0.005, 0.008397748, 0.01410443, 0.0236891, 0.03978702, 0.06682427, 0.1122347, 0.1885037, 0.3166013, 0.5317476, 0.8930966, 1.5");
          index_2 ("0.0005, 0.001050613, 0.002207577, 0.004638621, 0.009746794, 0.02048023, 0.0430336, 0.09042336, 0.19");
          values ("0.008073322, 0.01039225, 0.01527321, 0.02553736, 0.04711199, 0.0924496, 0.1877169, 0.3878964, 0.8085189", \
            "0.00807317, 0.0103933, 0.01527389, 0.02553778, 0.04711222, 0.09244973, 0.187717, 0.3878964, 0.8085189", \
            "0.008135391, 0.01039649, 0.01527644, 0.02553882, 0.04711244, 0.09244993, 0.1877171, 0.3878964, 0.8085189", \
            "0.009600782, 0.01143156, 0.01568387, 0.02553923, 0.04711534, 0.09245011, 0.1877175, 0.3878967, 0.808519", \
            "0.01299215, 0.01490957, 0.01835336, 0.02680883, 0.04711959, 0.09245447, 0.1877194, 0.3878973, 0.8085192", \
            "0.0177976, 0.02016486, 0.02446742, 0.03182636, 0.04937369, 0.09246085, 0.187719, 0.3878991, 0.8085201", \
            "0.02469682, 0.02775833, 0.03317996, 0.0423271, 0.05770464, 0.09540629, 0.1877225, 0.3878976, 0.8085194", \
            "0.03458981, 0.0386103, 0.04564392, 0.057295, 0.075863, 0.1080542, 0.1904983, 0.3878975, 0.8085196", \
            "0.04875356, 0.05409577, 0.06338727, 0.07854318, 0.1022195, 0.1387123, 0.208203, 0.3892852, 0.8085198", \
            "0.06913061, 0.07625593, 0.08861581, 0.1086027, 0.1393632, 0.1857938, 0.2563179, 0.4114204, 0.8085199", \
            "0.09872686, 0.1082106, 0.1246824, 0.1512567, 0.1917743, 0.251916, 0.3412403, 0.481731, 0.8306764", \
            "0.1422389, 0.1548037, 0.1767315, 0.2121641, 0.265984, 0.3449762, 0.4601887, 0.630598, 0.9279062");
        }
      }
    }
  }
}
