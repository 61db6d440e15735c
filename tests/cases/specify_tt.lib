library (adsel_sc_dh__tt_025C_1v80) {
  comment : "three_state_disable: Z is held at its driven level by the enabled cell, with the table's load outside and 10 kOhm from Z to the other rail; the delay runs from the enable pin's 50 % crossing to Z moving 10 % of vdd from that level; cell_rise is 0 to Z, cell_fall is 1 to Z";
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
  nom_voltage : 1.8;
  nom_temperature : 25.0;
  operating_conditions (tt_025C_1v80) {
    process : 1.0;
    voltage : 1.8;
    temperature : 25.0;
  }
  default_operating_conditions : tt_025C_1v80;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  cell (adsel_sc_dh__einvp_4) {
    area : 16.3200;
    cell_leakage_power : 0.0210;
    leakage_power () {
      when : "!A&!TE";
      value : 0.0110;
    }
    leakage_power () {
      when : "!A&TE";
      value : 0.0230;
    }
    leakage_power () {
      when : "A&!TE";
      value : 0.0180;
    }
    leakage_power () {
      when : "A&TE";
      value : 0.0320;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin (VNB) {
      pg_type : nwell;
      voltage_name : "VNB";
    }
    pg_pin (VPB) {
      pg_type : pwell;
      voltage_name : "VPB";
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00870;
    }
    pin (TE) {
      direction : input;
      capacitance : 0.00640;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "!TE";
      capacitance : 0.00610;
      max_capacitance : 0.1570;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0604, 0.1570");
          values ( \
            "0.1000, 0.1010, 0.1020, 0.1030, 0.1040, 0.1050, 0.1060", \
            "0.1100, 0.1110, 0.1120, 0.1130, 0.1140, 0.1150, 0.1160", \
            "0.1200, 0.1210, 0.1220, 0.1230, 0.1240, 0.1250, 0.1260", \
            "0.1300, 0.1310, 0.1320, 0.1330, 0.1340, 0.1350, 0.1360", \
            "0.1400, 0.1410, 0.1420, 0.1430, 0.1440, 0.1450, 0.1460", \
            "0.1500, 0.1510, 0.1520, 0.1530, 0.1540, 0.1550, 0.1560", \
            "0.1600, 0.1610, 0.1620, 0.1630, 0.1640, 0.1650, 0.1660");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0604, 0.1570");
          values ( \
            "0.2000, 0.2010, 0.2020, 0.2030, 0.2040, 0.2050, 0.2060", \
            "0.2100, 0.2110, 0.2120, 0.2130, 0.2140, 0.2150, 0.2160", \
            "0.2200, 0.2210, 0.2220, 0.2230, 0.2240, 0.2250, 0.2260", \
            "0.2300, 0.2310, 0.2320, 0.2330, 0.2340, 0.2350, 0.2360", \
            "0.2400, 0.2410, 0.2420, 0.2430, 0.2440, 0.2450, 0.2460", \
            "0.2500, 0.2510, 0.2520, 0.2530, 0.2540, 0.2550, 0.2560", \
            "0.2600, 0.2610, 0.2620, 0.2630, 0.2640, 0.2650, 0.2660");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0604, 0.1570");
          values ( \
            "0.3000, 0.3010, 0.3020, 0.3030, 0.3040, 0.3050, 0.3060", \
            "0.3100, 0.3110, 0.3120, 0.3130, 0.3140, 0.3150, 0.3160", \
            "0.3200, 0.3210, 0.3220, 0.3230, 0.3240, 0.3250, 0.3260", \
            "0.3300, 0.3310, 0.3320, 0.3330, 0.3340, 0.3350, 0.3360", \
            "0.3400, 0.3410, 0.3420, 0.3430, 0.3440, 0.3450, 0.3460", \
            "0.3500, 0.3510, 0.3520, 0.3530, 0.3540, 0.3550, 0.3560", \
            "0.3600, 0.3610, 0.3620, 0.3630, 0.3640, 0.3650, 0.3660");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0604, 0.1570");
          values ( \
            "0.4000, 0.4010, 0.4020, 0.4030, 0.4040, 0.4050, 0.4060", \
            "0.4100, 0.4110, 0.4120, 0.4130, 0.4140, 0.4150, 0.4160", \
            "0.4200, 0.4210, 0.4220, 0.4230, 0.4240, 0.4250, 0.4260", \
            "0.4300, 0.4310, 0.4320, 0.4330, 0.4340, 0.4350, 0.4360", \
            "0.4400, 0.4410, 0.4420, 0.4430, 0.4440, 0.4450, 0.4460", \
            "0.4500, 0.4510, 0.4520, 0.4530, 0.4540, 0.4550, 0.4560", \
            "0.4600, 0.4610, 0.4620, 0.4630, 0.4640, 0.4650, 0.4660");
        }
      }
      timing () {
        related_pin : "TE";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0604, 0.1570");
          values ( \
            "0.5000, 0.5010, 0.5020, 0.5030, 0.5040, 0.5050, 0.5060", \
            "0.5100, 0.5110, 0.5120, 0.5130, 0.5140, 0.5150, 0.5160", \
            "0.5200, 0.5210, 0.5220, 0.5230, 0.5240, 0.5250, 0.5260", \
            "0.5300, 0.5310, 0.5320, 0.5330, 0.5340, 0.5350, 0.5360", \
            "0.5400, 0.5410, 0.5420, 0.5430, 0.5440, 0.5450, 0.5460", \
            "0.5500, 0.5510, 0.5520, 0.5530, 0.5540, 0.5550, 0.5560", \
            "0.5600, 0.5610, 0.5620, 0.5630, 0.5640, 0.5650, 0.5660");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0604, 0.1570");
          values ( \
            "0.6000, 0.6010, 0.6020, 0.6030, 0.6040, 0.6050, 0.6060", \
            "0.6100, 0.6110, 0.6120, 0.6130, 0.6140, 0.6150, 0.6160", \
            "0.6200, 0.6210, 0.6220, 0.6230, 0.6240, 0.6250, 0.6260", \
            "0.6300, 0.6310, 0.6320, 0.6330, 0.6340, 0.6350, 0.6360", \
            "0.6400, 0.6410, 0.6420, 0.6430, 0.6440, 0.6450, 0.6460", \
            "0.6500, 0.6510, 0.6520, 0.6530, 0.6540, 0.6550, 0.6560", \
            "0.6600, 0.6610, 0.6620, 0.6630, 0.6640, 0.6650, 0.6660");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0604, 0.1570");
          values ( \
            "0.7000, 0.7010, 0.7020, 0.7030, 0.7040, 0.7050, 0.7060", \
            "0.7100, 0.7110, 0.7120, 0.7130, 0.7140, 0.7150, 0.7160", \
            "0.7200, 0.7210, 0.7220, 0.7230, 0.7240, 0.7250, 0.7260", \
            "0.7300, 0.7310, 0.7320, 0.7330, 0.7340, 0.7350, 0.7360", \
            "0.7400, 0.7410, 0.7420, 0.7430, 0.7440, 0.7450, 0.7460", \
            "0.7500, 0.7510, 0.7520, 0.7530, 0.7540, 0.7550, 0.7560", \
            "0.7600, 0.7610, 0.7620, 0.7630, 0.7640, 0.7650, 0.7660");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0604, 0.1570");
          values ( \
            "0.8000, 0.8010, 0.8020, 0.8030, 0.8040, 0.8050, 0.8060", \
            "0.8100, 0.8110, 0.8120, 0.8130, 0.8140, 0.8150, 0.8160", \
            "0.8200, 0.8210, 0.8220, 0.8230, 0.8240, 0.8250, 0.8260", \
            "0.8300, 0.8310, 0.8320, 0.8330, 0.8340, 0.8350, 0.8360", \
            "0.8400, 0.8410, 0.8420, 0.8430, 0.8440, 0.8450, 0.8460", \
            "0.8500, 0.8510, 0.8520, 0.8530, 0.8540, 0.8550, 0.8560", \
            "0.8600, 0.8610, 0.8620, 0.8630, 0.8640, 0.8650, 0.8660");
        }
      }
      timing () {
        related_pin : "TE";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0604, 0.1570");
          values ( \
            "0.9000, 0.9010, 0.9020, 0.9030, 0.9040, 0.9050, 0.9060", \
            "0.9100, 0.9110, 0.9120, 0.9130, 0.9140, 0.9150, 0.9160", \
            "0.9200, 0.9210, 0.9220, 0.9230, 0.9240, 0.9250, 0.9260", \
            "0.9300, 0.9310, 0.9320, 0.9330, 0.9340, 0.9350, 0.9360", \
            "0.9400, 0.9410, 0.9420, 0.9430, 0.9440, 0.9450, 0.9460", \
            "0.9500, 0.9510, 0.9520, 0.9530, 0.9540, 0.9550, 0.9560", \
            "0.9600, 0.9610, 0.9620, 0.9630, 0.9640, 0.9650, 0.9660");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0604, 0.1570");
          values ( \
            "1.0000, 1.0010, 1.0020, 1.0030, 1.0040, 1.0050, 1.0060", \
            "1.0100, 1.0110, 1.0120, 1.0130, 1.0140, 1.0150, 1.0160", \
            "1.0200, 1.0210, 1.0220, 1.0230, 1.0240, 1.0250, 1.0260", \
            "1.0300, 1.0310, 1.0320, 1.0330, 1.0340, 1.0350, 1.0360", \
            "1.0400, 1.0410, 1.0420, 1.0430, 1.0440, 1.0450, 1.0460", \
            "1.0500, 1.0510, 1.0520, 1.0530, 1.0540, 1.0550, 1.0560", \
            "1.0600, 1.0610, 1.0620, 1.0630, 1.0640, 1.0650, 1.0660");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0604, 0.1570");
          values ( \
            "1.1000, 1.1010, 1.1020, 1.1030, 1.1040, 1.1050, 1.1060", \
            "1.1100, 1.1110, 1.1120, 1.1130, 1.1140, 1.1150, 1.1160", \
            "1.1200, 1.1210, 1.1220, 1.1230, 1.1240, 1.1250, 1.1260", \
            "1.1300, 1.1310, 1.1320, 1.1330, 1.1340, 1.1350, 1.1360", \
            "1.1400, 1.1410, 1.1420, 1.1430, 1.1440, 1.1450, 1.1460", \
            "1.1500, 1.1510, 1.1520, 1.1530, 1.1540, 1.1550, 1.1560", \
            "1.1600, 1.1610, 1.1620, 1.1630, 1.1640, 1.1650, 1.1660");
        }
        fall_power (energy_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0604, 0.1570");
          values ( \
            "1.2000, 1.2010, 1.2020, 1.2030, 1.2040, 1.2050, 1.2060", \
            "1.2100, 1.2110, 1.2120, 1.2130, 1.2140, 1.2150, 1.2160", \
            "1.2200, 1.2210, 1.2220, 1.2230, 1.2240, 1.2250, 1.2260", \
            "1.2300, 1.2310, 1.2320, 1.2330, 1.2340, 1.2350, 1.2360", \
            "1.2400, 1.2410, 1.2420, 1.2430, 1.2440, 1.2450, 1.2460", \
            "1.2500, 1.2510, 1.2520, 1.2530, 1.2540, 1.2550, 1.2560", \
            "1.2600, 1.2610, 1.2620, 1.2630, 1.2640, 1.2650, 1.2660");
        }
      }
      internal_power () {
        related_pin : "TE";
        rise_power (energy_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0604, 0.1570");
          values ( \
            "1.3000, 1.3010, 1.3020, 1.3030, 1.3040, 1.3050, 1.3060", \
            "1.3100, 1.3110, 1.3120, 1.3130, 1.3140, 1.3150, 1.3160", \
            "1.3200, 1.3210, 1.3220, 1.3230, 1.3240, 1.3250, 1.3260", \
            "1.3300, 1.3310, 1.3320, 1.3330, 1.3340, 1.3350, 1.3360", \
            "1.3400, 1.3410, 1.3420, 1.3430, 1.3440, 1.3450, 1.3460", \
            "1.3500, 1.3510, 1.3520, 1.3530, 1.3540, 1.3550, 1.3560", \
            "1.3600, 1.3610, 1.3620, 1.3630, 1.3640, 1.3650, 1.3660");
        }
        fall_power (energy_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0604, 0.1570");
          values ( \
            "1.4000, 1.4010, 1.4020, 1.4030, 1.4040, 1.4050, 1.4060", \
            "1.4100, 1.4110, 1.4120, 1.4130, 1.4140, 1.4150, 1.4160", \
            "1.4200, 1.4210, 1.4220, 1.4230, 1.4240, 1.4250, 1.4260", \
            "1.4300, 1.4310, 1.4320, 1.4330, 1.4340, 1.4350, 1.4360", \
            "1.4400, 1.4410, 1.4420, 1.4430, 1.4440, 1.4450, 1.4460", \
            "1.4500, 1.4510, 1.4520, 1.4530, 1.4540, 1.4550, 1.4560", \
            "1.4600, 1.4610, 1.4620, 1.4630, 1.4640, 1.4650, 1.4660");
        }
      }
    }
  }
  cell (adsel_sc_dh__mux2i_2) {
    area : 17.5168;
    cell_leakage_power : 0.0150;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.0120;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 0.0180;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin (VNB) {
      pg_type : nwell;
      voltage_name : "VNB";
    }
    pg_pin (VPB) {
      pg_type : pwell;
      voltage_name : "VPB";
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin (A0) {
      direction : input;
      capacitance : 0.00450;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00460;
    }
    pin (S) {
      direction : input;
      capacitance : 0.00680;
    }
    pin (Y) {
      direction : output;
      function : "!((A0&!S)|(A1&S))";
      max_capacitance : 0.0680;
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.0130, 0.0297, 0.0680");
          values ( \
            "1.5000, 1.5010, 1.5020, 1.5030, 1.5040, 1.5050, 1.5060", \
            "1.5100, 1.5110, 1.5120, 1.5130, 1.5140, 1.5150, 1.5160", \
            "1.5200, 1.5210, 1.5220, 1.5230, 1.5240, 1.5250, 1.5260", \
            "1.5300, 1.5310, 1.5320, 1.5330, 1.5340, 1.5350, 1.5360", \
            "1.5400, 1.5410, 1.5420, 1.5430, 1.5440, 1.5450, 1.5460", \
            "1.5500, 1.5510, 1.5520, 1.5530, 1.5540, 1.5550, 1.5560", \
            "1.5600, 1.5610, 1.5620, 1.5630, 1.5640, 1.5650, 1.5660");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.0130, 0.0297, 0.0680");
          values ( \
            "1.6000, 1.6010, 1.6020, 1.6030, 1.6040, 1.6050, 1.6060", \
            "1.6100, 1.6110, 1.6120, 1.6130, 1.6140, 1.6150, 1.6160", \
            "1.6200, 1.6210, 1.6220, 1.6230, 1.6240, 1.6250, 1.6260", \
            "1.6300, 1.6310, 1.6320, 1.6330, 1.6340, 1.6350, 1.6360", \
            "1.6400, 1.6410, 1.6420, 1.6430, 1.6440, 1.6450, 1.6460", \
            "1.6500, 1.6510, 1.6520, 1.6530, 1.6540, 1.6550, 1.6560", \
            "1.6600, 1.6610, 1.6620, 1.6630, 1.6640, 1.6650, 1.6660");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.0130, 0.0297, 0.0680");
          values ( \
            "1.7000, 1.7010, 1.7020, 1.7030, 1.7040, 1.7050, 1.7060", \
            "1.7100, 1.7110, 1.7120, 1.7130, 1.7140, 1.7150, 1.7160", \
            "1.7200, 1.7210, 1.7220, 1.7230, 1.7240, 1.7250, 1.7260", \
            "1.7300, 1.7310, 1.7320, 1.7330, 1.7340, 1.7350, 1.7360", \
            "1.7400, 1.7410, 1.7420, 1.7430, 1.7440, 1.7450, 1.7460", \
            "1.7500, 1.7510, 1.7520, 1.7530, 1.7540, 1.7550, 1.7560", \
            "1.7600, 1.7610, 1.7620, 1.7630, 1.7640, 1.7650, 1.7660");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.0130, 0.0297, 0.0680");
          values ( \
            "1.8000, 1.8010, 1.8020, 1.8030, 1.8040, 1.8050, 1.8060", \
            "1.8100, 1.8110, 1.8120, 1.8130, 1.8140, 1.8150, 1.8160", \
            "1.8200, 1.8210, 1.8220, 1.8230, 1.8240, 1.8250, 1.8260", \
            "1.8300, 1.8310, 1.8320, 1.8330, 1.8340, 1.8350, 1.8360", \
            "1.8400, 1.8410, 1.8420, 1.8430, 1.8440, 1.8450, 1.8460", \
            "1.8500, 1.8510, 1.8520, 1.8530, 1.8540, 1.8550, 1.8560", \
            "1.8600, 1.8610, 1.8620, 1.8630, 1.8640, 1.8650, 1.8660");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.0130, 0.0297, 0.0680");
          values ( \
            "1.9000, 1.9010, 1.9020, 1.9030, 1.9040, 1.9050, 1.9060", \
            "1.9100, 1.9110, 1.9120, 1.9130, 1.9140, 1.9150, 1.9160", \
            "1.9200, 1.9210, 1.9220, 1.9230, 1.9240, 1.9250, 1.9260", \
            "1.9300, 1.9310, 1.9320, 1.9330, 1.9340, 1.9350, 1.9360", \
            "1.9400, 1.9410, 1.9420, 1.9430, 1.9440, 1.9450, 1.9460", \
            "1.9500, 1.9510, 1.9520, 1.9530, 1.9540, 1.9550, 1.9560", \
            "1.9600, 1.9610, 1.9620, 1.9630, 1.9640, 1.9650, 1.9660");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.0130, 0.0297, 0.0680");
          values ( \
            "2.0000, 2.0010, 2.0020, 2.0030, 2.0040, 2.0050, 2.0060", \
            "2.0100, 2.0110, 2.0120, 2.0130, 2.0140, 2.0150, 2.0160", \
            "2.0200, 2.0210, 2.0220, 2.0230, 2.0240, 2.0250, 2.0260", \
            "2.0300, 2.0310, 2.0320, 2.0330, 2.0340, 2.0350, 2.0360", \
            "2.0400, 2.0410, 2.0420, 2.0430, 2.0440, 2.0450, 2.0460", \
            "2.0500, 2.0510, 2.0520, 2.0530, 2.0540, 2.0550, 2.0560", \
            "2.0600, 2.0610, 2.0620, 2.0630, 2.0640, 2.0650, 2.0660");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.0130, 0.0297, 0.0680");
          values ( \
            "2.1000, 2.1010, 2.1020, 2.1030, 2.1040, 2.1050, 2.1060", \
            "2.1100, 2.1110, 2.1120, 2.1130, 2.1140, 2.1150, 2.1160", \
            "2.1200, 2.1210, 2.1220, 2.1230, 2.1240, 2.1250, 2.1260", \
            "2.1300, 2.1310, 2.1320, 2.1330, 2.1340, 2.1350, 2.1360", \
            "2.1400, 2.1410, 2.1420, 2.1430, 2.1440, 2.1450, 2.1460", \
            "2.1500, 2.1510, 2.1520, 2.1530, 2.1540, 2.1550, 2.1560", \
            "2.1600, 2.1610, 2.1620, 2.1630, 2.1640, 2.1650, 2.1660");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.0130, 0.0297, 0.0680");
          values ( \
            "2.2000, 2.2010, 2.2020, 2.2030, 2.2040, 2.2050, 2.2060", \
            "2.2100, 2.2110, 2.2120, 2.2130, 2.2140, 2.2150, 2.2160", \
            "2.2200, 2.2210, 2.2220, 2.2230, 2.2240, 2.2250, 2.2260", \
            "2.2300, 2.2310, 2.2320, 2.2330, 2.2340, 2.2350, 2.2360", \
            "2.2400, 2.2410, 2.2420, 2.2430, 2.2440, 2.2450, 2.2460", \
            "2.2500, 2.2510, 2.2520, 2.2530, 2.2540, 2.2550, 2.2560", \
            "2.2600, 2.2610, 2.2620, 2.2630, 2.2640, 2.2650, 2.2660");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.0130, 0.0297, 0.0680");
          values ( \
            "2.3000, 2.3010, 2.3020, 2.3030, 2.3040, 2.3050, 2.3060", \
            "2.3100, 2.3110, 2.3120, 2.3130, 2.3140, 2.3150, 2.3160", \
            "2.3200, 2.3210, 2.3220, 2.3230, 2.3240, 2.3250, 2.3260", \
            "2.3300, 2.3310, 2.3320, 2.3330, 2.3340, 2.3350, 2.3360", \
            "2.3400, 2.3410, 2.3420, 2.3430, 2.3440, 2.3450, 2.3460", \
            "2.3500, 2.3510, 2.3520, 2.3530, 2.3540, 2.3550, 2.3560", \
            "2.3600, 2.3610, 2.3620, 2.3630, 2.3640, 2.3650, 2.3660");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.0130, 0.0297, 0.0680");
          values ( \
            "2.4000, 2.4010, 2.4020, 2.4030, 2.4040, 2.4050, 2.4060", \
            "2.4100, 2.4110, 2.4120, 2.4130, 2.4140, 2.4150, 2.4160", \
            "2.4200, 2.4210, 2.4220, 2.4230, 2.4240, 2.4250, 2.4260", \
            "2.4300, 2.4310, 2.4320, 2.4330, 2.4340, 2.4350, 2.4360", \
            "2.4400, 2.4410, 2.4420, 2.4430, 2.4440, 2.4450, 2.4460", \
            "2.4500, 2.4510, 2.4520, 2.4530, 2.4540, 2.4550, 2.4560", \
            "2.4600, 2.4610, 2.4620, 2.4630, 2.4640, 2.4650, 2.4660");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.0130, 0.0297, 0.0680");
          values ( \
            "2.5000, 2.5010, 2.5020, 2.5030, 2.5040, 2.5050, 2.5060", \
            "2.5100, 2.5110, 2.5120, 2.5130, 2.5140, 2.5150, 2.5160", \
            "2.5200, 2.5210, 2.5220, 2.5230, 2.5240, 2.5250, 2.5260", \
            "2.5300, 2.5310, 2.5320, 2.5330, 2.5340, 2.5350, 2.5360", \
            "2.5400, 2.5410, 2.5420, 2.5430, 2.5440, 2.5450, 2.5460", \
            "2.5500, 2.5510, 2.5520, 2.5530, 2.5540, 2.5550, 2.5560", \
            "2.5600, 2.5610, 2.5620, 2.5630, 2.5640, 2.5650, 2.5660");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.0130, 0.0297, 0.0680");
          values ( \
            "2.6000, 2.6010, 2.6020, 2.6030, 2.6040, 2.6050, 2.6060", \
            "2.6100, 2.6110, 2.6120, 2.6130, 2.6140, 2.6150, 2.6160", \
            "2.6200, 2.6210, 2.6220, 2.6230, 2.6240, 2.6250, 2.6260", \
            "2.6300, 2.6310, 2.6320, 2.6330, 2.6340, 2.6350, 2.6360", \
            "2.6400, 2.6410, 2.6420, 2.6430, 2.6440, 2.6450, 2.6460", \
            "2.6500, 2.6510, 2.6520, 2.6530, 2.6540, 2.6550, 2.6560", \
            "2.6600, 2.6610, 2.6620, 2.6630, 2.6640, 2.6650, 2.6660");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.0130, 0.0297, 0.0680");
          values ( \
            "2.7000, 2.7010, 2.7020, 2.7030, 2.7040, 2.7050, 2.7060", \
            "2.7100, 2.7110, 2.7120, 2.7130, 2.7140, 2.7150, 2.7160", \
            "2.7200, 2.7210, 2.7220, 2.7230, 2.7240, 2.7250, 2.7260", \
            "2.7300, 2.7310, 2.7320, 2.7330, 2.7340, 2.7350, 2.7360", \
            "2.7400, 2.7410, 2.7420, 2.7430, 2.7440, 2.7450, 2.7460", \
            "2.7500, 2.7510, 2.7520, 2.7530, 2.7540, 2.7550, 2.7560", \
            "2.7600, 2.7610, 2.7620, 2.7630, 2.7640, 2.7650, 2.7660");
        }
        fall_power (energy_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.0130, 0.0297, 0.0680");
          values ( \
            "2.8000, 2.8010, 2.8020, 2.8030, 2.8040, 2.8050, 2.8060", \
            "2.8100, 2.8110, 2.8120, 2.8130, 2.8140, 2.8150, 2.8160", \
            "2.8200, 2.8210, 2.8220, 2.8230, 2.8240, 2.8250, 2.8260", \
            "2.8300, 2.8310, 2.8320, 2.8330, 2.8340, 2.8350, 2.8360", \
            "2.8400, 2.8410, 2.8420, 2.8430, 2.8440, 2.8450, 2.8460", \
            "2.8500, 2.8510, 2.8520, 2.8530, 2.8540, 2.8550, 2.8560", \
            "2.8600, 2.8610, 2.8620, 2.8630, 2.8640, 2.8650, 2.8660");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.0130, 0.0297, 0.0680");
          values ( \
            "2.9000, 2.9010, 2.9020, 2.9030, 2.9040, 2.9050, 2.9060", \
            "2.9100, 2.9110, 2.9120, 2.9130, 2.9140, 2.9150, 2.9160", \
            "2.9200, 2.9210, 2.9220, 2.9230, 2.9240, 2.9250, 2.9260", \
            "2.9300, 2.9310, 2.9320, 2.9330, 2.9340, 2.9350, 2.9360", \
            "2.9400, 2.9410, 2.9420, 2.9430, 2.9440, 2.9450, 2.9460", \
            "2.9500, 2.9510, 2.9520, 2.9530, 2.9540, 2.9550, 2.9560", \
            "2.9600, 2.9610, 2.9620, 2.9630, 2.9640, 2.9650, 2.9660");
        }
        fall_power (energy_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.0130, 0.0297, 0.0680");
          values ( \
            "3.0000, 3.0010, 3.0020, 3.0030, 3.0040, 3.0050, 3.0060", \
            "3.0100, 3.0110, 3.0120, 3.0130, 3.0140, 3.0150, 3.0160", \
            "3.0200, 3.0210, 3.0220, 3.0230, 3.0240, 3.0250, 3.0260", \
            "3.0300, 3.0310, 3.0320, 3.0330, 3.0340, 3.0350, 3.0360", \
            "3.0400, 3.0410, 3.0420, 3.0430, 3.0440, 3.0450, 3.0460", \
            "3.0500, 3.0510, 3.0520, 3.0530, 3.0540, 3.0550, 3.0560", \
            "3.0600, 3.0610, 3.0620, 3.0630, 3.0640, 3.0650, 3.0660");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.0130, 0.0297, 0.0680");
          values ( \
            "3.1000, 3.1010, 3.1020, 3.1030, 3.1040, 3.1050, 3.1060", \
            "3.1100, 3.1110, 3.1120, 3.1130, 3.1140, 3.1150, 3.1160", \
            "3.1200, 3.1210, 3.1220, 3.1230, 3.1240, 3.1250, 3.1260", \
            "3.1300, 3.1310, 3.1320, 3.1330, 3.1340, 3.1350, 3.1360", \
            "3.1400, 3.1410, 3.1420, 3.1430, 3.1440, 3.1450, 3.1460", \
            "3.1500, 3.1510, 3.1520, 3.1530, 3.1540, 3.1550, 3.1560", \
            "3.1600, 3.1610, 3.1620, 3.1630, 3.1640, 3.1650, 3.1660");
        }
        fall_power (energy_7x7) {
          index_1 ("0.0100, 0.0230, 0.0530, 0.1220, 0.2820, 0.6500, 1.5000");
          index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.0130, 0.0297, 0.0680");
          values ( \
            "3.2000, 3.2010, 3.2020, 3.2030, 3.2040, 3.2050, 3.2060", \
            "3.2100, 3.2110, 3.2120, 3.2130, 3.2140, 3.2150, 3.2160", \
            "3.2200, 3.2210, 3.2220, 3.2230, 3.2240, 3.2250, 3.2260", \
            "3.2300, 3.2310, 3.2320, 3.2330, 3.2340, 3.2350, 3.2360", \
            "3.2400, 3.2410, 3.2420, 3.2430, 3.2440, 3.2450, 3.2460", \
            "3.2500, 3.2510, 3.2520, 3.2530, 3.2540, 3.2550, 3.2560", \
            "3.2600, 3.2610, 3.2620, 3.2630, 3.2640, 3.2650, 3.2660");
        }
      }
    }
  }
}
