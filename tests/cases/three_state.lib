library (adsel_sc_dh__tt_025C_1v80) {
  comment : "delays run from the input's 50 % crossing to the output's last 50 % crossing and slews from 20 to 80 % of vdd, with a straight input ramp; an enable arc's cell first drives Z with the same data, is disabled by a 50 ps edge at 0.1 ns, and has Z pulled to the other rail through 50 Ohm from 10 ps after that edge to 1 ps before the enable edge at 0.6 ns; three_state_disable: Z is held at its driven level by the enabled cell, with the load outside the cell and 10 kOhm from Z to the other rail; the delay runs from the enable pin's 50 % crossing to Z moving 10 % of vdd from that level; cell_rise is 0 to Z, cell_fall is 1 to Z";
  delay_model : table_lookup;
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
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  operating_conditions (tt_025C_1v80) {
    process : 1.0;
    temperature : 25.0;
    voltage : 1.8;
  }
  default_operating_conditions : tt_025C_1v80;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1.0000000, 2.0000000, 3.0000000, 4.0000000, 5.0000000, 6.0000000, 7.0000000");
    index_2 ("1.0000000, 2.0000000, 3.0000000, 4.0000000, 5.0000000, 6.0000000, 7.0000000");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1.0000000, 2.0000000, 3.0000000, 4.0000000, 5.0000000, 6.0000000, 7.0000000");
    index_2 ("1.0000000, 2.0000000, 3.0000000, 4.0000000, 5.0000000, 6.0000000, 7.0000000");
  }
  cell (adsel_sc_dh__einvp_4) {
    area : 32.64;
    cell_leakage_power : 0.05;
    pg_pin (VGND) {
      voltage_name : "VGND";
      pg_type : primary_ground;
    }
    pg_pin (VNB) {
      voltage_name : "VNB";
      pg_type : pwell;
    }
    pg_pin (VPB) {
      voltage_name : "VPB";
      pg_type : nwell;
    }
    pg_pin (VPWR) {
      voltage_name : "VPWR";
      pg_type : primary_power;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0081;
    }
    pin (TE) {
      direction : input;
      capacitance : 0.0062;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "!TE";
      capacitance : 0.00668;
      max_capacitance : 0.2362;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0071800, 0.0080758, 0.0105746, 0.0175481, 0.0370097, 0.0913224, 0.2428960");
          values ("0.0380000, 0.0433747, 0.0583675, 0.1002086, 0.2169782, 0.5428544, 1.4522960", \
                  "0.0445253, 0.0499000, 0.0648928, 0.1067339, 0.2235035, 0.5493797, 1.4588213", \
                  "0.0595664, 0.0649411, 0.0799339, 0.1217750, 0.2385446, 0.5644209, 1.4738624", \
                  "0.0942370, 0.0996117, 0.1146045, 0.1800000, 0.2732152, 0.5990914, 1.5085330", \
                  "0.1741555, 0.1795302, 0.1945230, 0.2363641, 0.3531337, 0.6790099, 1.5884515", \
                  "0.3583715, 0.3637462, 0.3787390, 0.4205801, 0.5373497, 0.8632259, 1.7726675", \
                  "0.7830000, 0.7883747, 0.8033675, 0.8452086, 0.9619782, 1.2878544, 2.1972960");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0071800, 0.0080758, 0.0105746, 0.0175481, 0.0370097, 0.0913224, 0.2428960");
          values ("0.0250000, 0.0285831, 0.0385783, 0.0664724, 0.1443188, 0.3615696, 0.9678640", \
                  "0.0289152, 0.0324983, 0.0424935, 0.0703876, 0.1482340, 0.3654848, 0.9717792", \
                  "0.0379399, 0.0415230, 0.0515182, 0.0794123, 0.1572587, 0.3745095, 0.9808039", \
                  "0.0587422, 0.0623253, 0.0723205, 0.1100000, 0.1780610, 0.3953118, 1.0016062", \
                  "0.1066933, 0.1102764, 0.1202716, 0.1481657, 0.2260121, 0.4432629, 1.0495573", \
                  "0.2172229, 0.2208060, 0.2308012, 0.2586953, 0.3365417, 0.5537925, 1.1600869", \
                  "0.4720000, 0.4755831, 0.4855783, 0.5134724, 0.5913188, 0.8085696, 1.4148640");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0071800, 0.0080758, 0.0105746, 0.0175481, 0.0370097, 0.0913224, 0.2428960");
          values ("0.0260000, 0.0331662, 0.0531566, 0.1089448, 0.2646376, 0.6991392, 1.9117280", \
                  "0.0286101, 0.0357764, 0.0557668, 0.1115549, 0.2672477, 0.7017493, 1.9143381", \
                  "0.0346266, 0.0417928, 0.0617832, 0.1175714, 0.2732642, 0.7077658, 1.9203546", \
                  "0.0484948, 0.0556610, 0.0756514, 0.1900000, 0.2871324, 0.7216340, 1.9342228", \
                  "0.0804622, 0.0876284, 0.1076188, 0.1634070, 0.3190998, 0.7536014, 1.9661902", \
                  "0.1541486, 0.1613148, 0.1813052, 0.2370934, 0.3927862, 0.8272878, 2.0398766", \
                  "0.3240000, 0.3311662, 0.3511566, 0.4069448, 0.5626376, 0.9971392, 2.2097280");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0071800, 0.0080758, 0.0105746, 0.0175481, 0.0370097, 0.0913224, 0.2428960");
          values ("0.0145000, 0.0189789, 0.0314729, 0.0663405, 0.1636485, 0.4352120, 1.1930800", \
                  "0.0171101, 0.0215890, 0.0340830, 0.0689506, 0.1662586, 0.4378221, 1.1956901", \
                  "0.0231266, 0.0276055, 0.0400995, 0.0749671, 0.1722751, 0.4438386, 1.2017066", \
                  "0.0369948, 0.0414737, 0.0539677, 0.1200000, 0.1861433, 0.4577068, 1.2155748", \
                  "0.0689622, 0.0734411, 0.0859351, 0.1208027, 0.2181107, 0.4896742, 1.2475422", \
                  "0.1426486, 0.1471275, 0.1596215, 0.1944891, 0.2917971, 0.5633606, 1.3212286", \
                  "0.3125000, 0.3169789, 0.3294729, 0.3643405, 0.4616485, 0.7332120, 1.4910800");
        }
      }
      timing () {
        related_pin : "TE";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7) {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0071800, 0.0080758, 0.0105746, 0.0175481, 0.0370097, 0.0913224, 0.2428960");
          values ("0.0480000, 0.0533747, 0.0683675, 0.1102086, 0.2269782, 0.5528544, 1.4622960", \
                  "0.0545253, 0.0599000, 0.0748928, 0.1167339, 0.2335035, 0.5593797, 1.4688213", \
                  "0.0695665, 0.0749411, 0.0899339, 0.1317751, 0.2485446, 0.5744209, 1.4838624", \
                  "0.1042370, 0.1096117, 0.1246045, 0.2100000, 0.2832152, 0.6090914, 1.5185330", \
                  "0.1841555, 0.1895302, 0.2045230, 0.2463641, 0.3631337, 0.6890099, 1.5984515", \
                  "0.3683715, 0.3737462, 0.3887390, 0.4305801, 0.5473497, 0.8732259, 1.7826675", \
                  "0.7930000, 0.7983747, 0.8133675, 0.8552086, 0.9719782, 1.2978544, 2.2072960");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0071800, 0.0080758, 0.0105746, 0.0175481, 0.0370097, 0.0913224, 0.2428960");
          values ("0.0350000, 0.0385831, 0.0485783, 0.0764724, 0.1543188, 0.3715696, 0.9778640", \
                  "0.0389152, 0.0424983, 0.0524935, 0.0803876, 0.1582340, 0.3754848, 0.9817792", \
                  "0.0479399, 0.0515230, 0.0615182, 0.0894123, 0.1672587, 0.3845095, 0.9908039", \
                  "0.0687422, 0.0723253, 0.0823205, 0.1300000, 0.1880610, 0.4053118, 1.0116062", \
                  "0.1166933, 0.1202764, 0.1302716, 0.1581657, 0.2360121, 0.4532629, 1.0595573", \
                  "0.2272229, 0.2308060, 0.2408012, 0.2686953, 0.3465417, 0.5637925, 1.1700869", \
                  "0.4820000, 0.4855831, 0.4955783, 0.5234724, 0.6013188, 0.8185696, 1.4248640");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0071800, 0.0080758, 0.0105746, 0.0175481, 0.0370097, 0.0913224, 0.2428960");
          values ("0.0260000, 0.0331662, 0.0531566, 0.1089448, 0.2646376, 0.6991392, 1.9117280", \
                  "0.0286101, 0.0357764, 0.0557668, 0.1115549, 0.2672477, 0.7017493, 1.9143381", \
                  "0.0346266, 0.0417928, 0.0617832, 0.1175714, 0.2732642, 0.7077658, 1.9203546", \
                  "0.0484948, 0.0556610, 0.0756514, 0.1900000, 0.2871324, 0.7216340, 1.9342228", \
                  "0.0804622, 0.0876284, 0.1076188, 0.1634070, 0.3190998, 0.7536014, 1.9661902", \
                  "0.1541486, 0.1613148, 0.1813052, 0.2370934, 0.3927862, 0.8272878, 2.0398766", \
                  "0.3240000, 0.3311662, 0.3511566, 0.4069448, 0.5626376, 0.9971392, 2.2097280");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0071800, 0.0080758, 0.0105746, 0.0175481, 0.0370097, 0.0913224, 0.2428960");
          values ("0.0145000, 0.0189789, 0.0314729, 0.0663405, 0.1636485, 0.4352120, 1.1930800", \
                  "0.0171101, 0.0215890, 0.0340830, 0.0689506, 0.1662586, 0.4378221, 1.1956901", \
                  "0.0231266, 0.0276055, 0.0400995, 0.0749671, 0.1722751, 0.4438386, 1.2017066", \
                  "0.0369948, 0.0414737, 0.0539677, 0.1200000, 0.1861433, 0.4577068, 1.2155748", \
                  "0.0689622, 0.0734411, 0.0859351, 0.1208027, 0.2181107, 0.4896742, 1.2475422", \
                  "0.1426486, 0.1471275, 0.1596215, 0.1944891, 0.2917971, 0.5633606, 1.3212286", \
                  "0.3125000, 0.3169789, 0.3294729, 0.3643405, 0.4616485, 0.7332120, 1.4910800");
        }
      }
      timing () {
        related_pin : "TE";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x7) {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0071800, 0.0080758, 0.0105746, 0.0175481, 0.0370097, 0.0913224, 0.2428960");
          values ("0.0021500, 0.0022396, 0.0024895, 0.0031868, 0.0051330, 0.0105642, 0.0257216", \
                  "0.0022805, 0.0023701, 0.0026200, 0.0033173, 0.0052635, 0.0106947, 0.0258521", \
                  "0.0025813, 0.0026709, 0.0029208, 0.0036181, 0.0055643, 0.0109956, 0.0261529", \
                  "0.0032747, 0.0033643, 0.0036142, 0.0041000, 0.0062577, 0.0116890, 0.0268463", \
                  "0.0048731, 0.0049627, 0.0052126, 0.0059099, 0.0078561, 0.0132874, 0.0284447", \
                  "0.0085574, 0.0086470, 0.0088969, 0.0095942, 0.0115404, 0.0169717, 0.0321290", \
                  "0.0170500, 0.0171396, 0.0173895, 0.0180868, 0.0200330, 0.0254642, 0.0406216");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0071800, 0.0080758, 0.0105746, 0.0175481, 0.0370097, 0.0913224, 0.2428960");
          values ("0.0625000, 0.0633958, 0.0658946, 0.0728681, 0.0923297, 0.1466424, 0.2982160", \
                  "0.0651101, 0.0660059, 0.0685047, 0.0754782, 0.0949398, 0.1492525, 0.3008261", \
                  "0.0711266, 0.0720224, 0.0745212, 0.0814947, 0.1009563, 0.1552690, 0.3068426", \
                  "0.0849948, 0.0858906, 0.0883894, 0.1032000, 0.1148245, 0.1691372, 0.3207108", \
                  "0.1169622, 0.1178580, 0.1203568, 0.1273303, 0.1467919, 0.2011046, 0.3526782", \
                  "0.1906486, 0.1915444, 0.1940432, 0.2010167, 0.2204783, 0.2747910, 0.4263646", \
                  "0.3605000, 0.3613958, 0.3638946, 0.3708681, 0.3903297, 0.4446424, 0.5962160");
        }
      }
    }
  }
  cell (adsel_sc_dh__einvn_4) {
    area : 32.64;
    cell_leakage_power : 0.05;
    pg_pin (VGND) {
      voltage_name : "VGND";
      pg_type : primary_ground;
    }
    pg_pin (VNB) {
      voltage_name : "VNB";
      pg_type : pwell;
    }
    pg_pin (VPB) {
      voltage_name : "VPB";
      pg_type : nwell;
    }
    pg_pin (VPWR) {
      voltage_name : "VPWR";
      pg_type : primary_power;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0081;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0062;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      capacitance : 0.00701;
      max_capacitance : 0.2362;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0075100, 0.0084131, 0.0109487, 0.0180654, 0.0380403, 0.0941051, 0.2514650");
          values ("0.0380000, 0.0434185, 0.0586319, 0.1013324, 0.2211818, 0.5575706, 1.5017300", \
                  "0.0445253, 0.0499438, 0.0651572, 0.1078577, 0.2277071, 0.5640959, 1.5082553", \
                  "0.0595664, 0.0649849, 0.0801984, 0.1228989, 0.2427482, 0.5791371, 1.5232965", \
                  "0.0942370, 0.0996555, 0.1148689, 0.1800000, 0.2774188, 0.6138076, 1.5579670", \
                  "0.1741555, 0.1795740, 0.1947874, 0.2374879, 0.3573373, 0.6937261, 1.6378855", \
                  "0.3583715, 0.3637900, 0.3790034, 0.4217039, 0.5415533, 0.8779421, 1.8221015", \
                  "0.7830000, 0.7884185, 0.8036319, 0.8463324, 0.9661818, 1.3025706, 2.2467300");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0075100, 0.0084131, 0.0109487, 0.0180654, 0.0380403, 0.0941051, 0.2514650");
          values ("0.0250000, 0.0286123, 0.0387546, 0.0672216, 0.1471212, 0.3713804, 1.0008200", \
                  "0.0289152, 0.0325275, 0.0426698, 0.0711368, 0.1510364, 0.3752956, 1.0047352", \
                  "0.0379399, 0.0415522, 0.0516945, 0.0801615, 0.1600611, 0.3843203, 1.0137599", \
                  "0.0587422, 0.0623545, 0.0724968, 0.1100000, 0.1808634, 0.4051226, 1.0345622", \
                  "0.1066933, 0.1103056, 0.1204479, 0.1489149, 0.2288145, 0.4530737, 1.0825133", \
                  "0.2172229, 0.2208352, 0.2309775, 0.2594445, 0.3393441, 0.5636033, 1.1930429", \
                  "0.4720000, 0.4756123, 0.4857546, 0.5142216, 0.5941212, 0.8183804, 1.4478200");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0075100, 0.0084131, 0.0109487, 0.0180654, 0.0380403, 0.0941051, 0.2514650");
          values ("0.0260000, 0.0332246, 0.0535092, 0.1104432, 0.2702424, 0.7187608, 1.9776400", \
                  "0.0286101, 0.0358348, 0.0561193, 0.1130533, 0.2728525, 0.7213709, 1.9802501", \
                  "0.0346266, 0.0418512, 0.0621358, 0.1190698, 0.2788690, 0.7273874, 1.9862666", \
                  "0.0484948, 0.0557194, 0.0760040, 0.1900000, 0.2927372, 0.7412556, 2.0001348", \
                  "0.0804622, 0.0876868, 0.1079714, 0.1649054, 0.3247046, 0.7732230, 2.0321022", \
                  "0.1541486, 0.1613732, 0.1816578, 0.2385918, 0.3983910, 0.8469094, 2.1057886", \
                  "0.3240000, 0.3312246, 0.3515092, 0.4084432, 0.5682424, 1.0167608, 2.2756400");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0075100, 0.0084131, 0.0109487, 0.0180654, 0.0380403, 0.0941051, 0.2514650");
          values ("0.0145000, 0.0190154, 0.0316933, 0.0672770, 0.1671515, 0.4474755, 1.2342750", \
                  "0.0171101, 0.0216255, 0.0343034, 0.0698871, 0.1697616, 0.4500856, 1.2368851", \
                  "0.0231266, 0.0276420, 0.0403198, 0.0759036, 0.1757781, 0.4561021, 1.2429016", \
                  "0.0369948, 0.0415102, 0.0541881, 0.1200000, 0.1896463, 0.4699703, 1.2567698", \
                  "0.0689622, 0.0734776, 0.0861554, 0.1217392, 0.2216137, 0.5019377, 1.2887372", \
                  "0.1426486, 0.1471640, 0.1598419, 0.1954256, 0.2953001, 0.5756241, 1.3624236", \
                  "0.3125000, 0.3170154, 0.3296933, 0.3652770, 0.4651515, 0.7454755, 1.5322750");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7) {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0075100, 0.0084131, 0.0109487, 0.0180654, 0.0380403, 0.0941051, 0.2514650");
          values ("0.0480000, 0.0534185, 0.0686319, 0.1113324, 0.2311818, 0.5675706, 1.5117300", \
                  "0.0545253, 0.0599438, 0.0751572, 0.1178577, 0.2377071, 0.5740959, 1.5182553", \
                  "0.0695665, 0.0749849, 0.0901983, 0.1328989, 0.2527483, 0.5891370, 1.5332965", \
                  "0.1042370, 0.1096555, 0.1248689, 0.2100000, 0.2874188, 0.6238076, 1.5679670", \
                  "0.1841555, 0.1895740, 0.2047874, 0.2474879, 0.3673373, 0.7037261, 1.6478855", \
                  "0.3683715, 0.3737900, 0.3890034, 0.4317039, 0.5515533, 0.8879421, 1.8321015", \
                  "0.7930000, 0.7984185, 0.8136319, 0.8563324, 0.9761818, 1.3125706, 2.2567300");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0075100, 0.0084131, 0.0109487, 0.0180654, 0.0380403, 0.0941051, 0.2514650");
          values ("0.0350000, 0.0386123, 0.0487546, 0.0772216, 0.1571212, 0.3813804, 1.0108200", \
                  "0.0389152, 0.0425275, 0.0526698, 0.0811368, 0.1610364, 0.3852956, 1.0147352", \
                  "0.0479399, 0.0515522, 0.0616945, 0.0901615, 0.1700611, 0.3943203, 1.0237599", \
                  "0.0687422, 0.0723545, 0.0824968, 0.1300000, 0.1908634, 0.4151226, 1.0445622", \
                  "0.1166933, 0.1203056, 0.1304479, 0.1589149, 0.2388145, 0.4630737, 1.0925133", \
                  "0.2272229, 0.2308352, 0.2409775, 0.2694445, 0.3493441, 0.5736033, 1.2030429", \
                  "0.4820000, 0.4856123, 0.4957546, 0.5242216, 0.6041212, 0.8283804, 1.4578200");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0075100, 0.0084131, 0.0109487, 0.0180654, 0.0380403, 0.0941051, 0.2514650");
          values ("0.0260000, 0.0332246, 0.0535092, 0.1104432, 0.2702424, 0.7187608, 1.9776400", \
                  "0.0286101, 0.0358348, 0.0561193, 0.1130533, 0.2728525, 0.7213709, 1.9802501", \
                  "0.0346266, 0.0418512, 0.0621358, 0.1190698, 0.2788690, 0.7273874, 1.9862666", \
                  "0.0484948, 0.0557194, 0.0760040, 0.1900000, 0.2927372, 0.7412556, 2.0001348", \
                  "0.0804622, 0.0876868, 0.1079714, 0.1649054, 0.3247046, 0.7732230, 2.0321022", \
                  "0.1541486, 0.1613732, 0.1816578, 0.2385918, 0.3983910, 0.8469094, 2.1057886", \
                  "0.3240000, 0.3312246, 0.3515092, 0.4084432, 0.5682424, 1.0167608, 2.2756400");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0075100, 0.0084131, 0.0109487, 0.0180654, 0.0380403, 0.0941051, 0.2514650");
          values ("0.0145000, 0.0190154, 0.0316933, 0.0672770, 0.1671515, 0.4474755, 1.2342750", \
                  "0.0171101, 0.0216255, 0.0343034, 0.0698871, 0.1697616, 0.4500856, 1.2368851", \
                  "0.0231266, 0.0276420, 0.0403198, 0.0759036, 0.1757781, 0.4561021, 1.2429016", \
                  "0.0369948, 0.0415102, 0.0541881, 0.1200000, 0.1896463, 0.4699703, 1.2567698", \
                  "0.0689622, 0.0734776, 0.0861554, 0.1217392, 0.2216137, 0.5019377, 1.2887372", \
                  "0.1426486, 0.1471640, 0.1598419, 0.1954256, 0.2953001, 0.5756241, 1.3624236", \
                  "0.3125000, 0.3170154, 0.3296933, 0.3652770, 0.4651515, 0.7454755, 1.5322750");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x7) {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0075100, 0.0084131, 0.0109487, 0.0180654, 0.0380403, 0.0941051, 0.2514650");
          values ("0.0021500, 0.0022403, 0.0024939, 0.0032055, 0.0052030, 0.0108095, 0.0265455", \
                  "0.0022805, 0.0023708, 0.0026244, 0.0033360, 0.0053335, 0.0109400, 0.0266760", \
                  "0.0025813, 0.0026716, 0.0029252, 0.0036369, 0.0056344, 0.0112408, 0.0269768", \
                  "0.0032747, 0.0033650, 0.0036186, 0.0052000, 0.0063278, 0.0119343, 0.0276702", \
                  "0.0048731, 0.0049634, 0.0052170, 0.0059287, 0.0079261, 0.0135326, 0.0292686", \
                  "0.0085574, 0.0086477, 0.0089013, 0.0096130, 0.0116105, 0.0172169, 0.0329529", \
                  "0.0170500, 0.0171403, 0.0173939, 0.0181055, 0.0201030, 0.0257095, 0.0414455");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0075100, 0.0084131, 0.0109487, 0.0180654, 0.0380403, 0.0941051, 0.2514650");
          values ("0.0625000, 0.0634031, 0.0659387, 0.0730554, 0.0930303, 0.1490951, 0.3064550", \
                  "0.0651101, 0.0660132, 0.0685488, 0.0756655, 0.0956404, 0.1517052, 0.3090651", \
                  "0.0711266, 0.0720297, 0.0745652, 0.0816820, 0.1016569, 0.1577217, 0.3150816", \
                  "0.0849948, 0.0858979, 0.0884334, 0.1163000, 0.1155251, 0.1715899, 0.3289498", \
                  "0.1169622, 0.1178653, 0.1204008, 0.1275176, 0.1474925, 0.2035573, 0.3609172", \
                  "0.1906486, 0.1915517, 0.1940872, 0.2012040, 0.2211789, 0.2772437, 0.4346036", \
                  "0.3605000, 0.3614031, 0.3639387, 0.3710554, 0.3910303, 0.4470951, 0.6044550");
        }
      }
    }
  }
}
