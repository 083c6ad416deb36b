/* Liberty of our own cells, written by itsy_slice.characterize.liberty from ngspice
   measurements (itsy_slice.characterize.nldm). Corner tt: section tt of
   libs.tech/combined/sky130.lib.spice, 1.80 V, 25 C.
   Inputs: ideal linear ramps, 0-100 % in slew/0.6; loads: ideal capacitors on every output.
   Delay 50 %-50 %; transition 20 %-80 % of Vdd, slew_derate_from_library 1.
   An arc with several sensitising conditions gets the worst case of them (delay, transition);
   internal energy (rise_power/fall_power, pJ) = supply energy - static part - C_load*Vdd^2/2, their mean.
   Leakage per input state at the DC point; cell_leakage_power is their equal-weight mean. */
library ("itsy_slice__tt_025C_1v80") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  voltage_map ("VGND", 0);
  voltage_map ("VPWR", 1.8);
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : "tt_025C_1v80";
  lu_table_template ("delay_3x3_1") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.15, 0.8");
    index_2 ("0.001, 0.008, 0.05");
  }
  power_lut_template ("power_3x3_1") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.15, 0.8");
    index_2 ("0.001, 0.008, 0.05");
  }
  cell ("itsy_fa_slice") {
    area : 88.8352;
    cell_leakage_power : 2.634;
    leakage_power () {
      when : "!a&!b&!ci&!SLEEP";
      value : 5.60804;
    }
    leakage_power () {
      when : "!a&!b&!ci&SLEEP";
      value : 0.0137004;
    }
    leakage_power () {
      when : "!a&!b&ci&!SLEEP";
      value : 9.7401;
    }
    leakage_power () {
      when : "!a&!b&ci&SLEEP";
      value : 0.0225731;
    }
    leakage_power () {
      when : "!a&b&!ci&!SLEEP";
      value : 0.0145924;
    }
    leakage_power () {
      when : "!a&b&!ci&SLEEP";
      value : 0.0192266;
    }
    leakage_power () {
      when : "!a&b&ci&!SLEEP";
      value : 0.0151379;
    }
    leakage_power () {
      when : "!a&b&ci&SLEEP";
      value : 0.0280992;
    }
    leakage_power () {
      when : "a&!b&!ci&!SLEEP";
      value : 5.60727;
    }
    leakage_power () {
      when : "a&!b&!ci&SLEEP";
      value : 0.0225799;
    }
    leakage_power () {
      when : "a&!b&ci&!SLEEP";
      value : 5.60781;
    }
    leakage_power () {
      when : "a&!b&ci&SLEEP";
      value : 0.0312121;
    }
    leakage_power () {
      when : "a&b&!ci&!SLEEP";
      value : 5.60868;
    }
    leakage_power () {
      when : "a&b&!ci&SLEEP";
      value : 0.027817;
    }
    leakage_power () {
      when : "a&b&ci&!SLEEP";
      value : 9.74075;
    }
    leakage_power () {
      when : "a&b&ci&SLEEP";
      value : 0.0364493;
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : primary_power;
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : primary_ground;
    }
    pin ("a") {
      direction : input;
      capacitance : 0.0112527;
      rise_capacitance : 0.0125007;
      fall_capacitance : 0.0100046;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("b") {
      direction : input;
      capacitance : 0.00484084;
      rise_capacitance : 0.00486085;
      fall_capacitance : 0.00482082;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("ci") {
      direction : input;
      capacitance : 0.00920813;
      rise_capacitance : 0.00922815;
      fall_capacitance : 0.00918812;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0211133;
      rise_capacitance : 0.021113;
      fall_capacitance : 0.0211137;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("s") {
      direction : output;
      function : "(!a&!b&ci&!SLEEP) | (!a&b&!ci&!SLEEP) | (a&!b&!ci&!SLEEP) | (a&b&ci&!SLEEP)";
      max_capacitance : 0.05;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "a";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.619233, 0.707857, 1.14946", \
            "0.66196, 0.750622, 1.1928", \
            "0.86205, 0.930768, 1.33702");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.08889, 0.188338, 0.761066", \
            "0.0887601, 0.188313, 0.761073", \
            "0.0888859, 0.188409, 0.761087");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.606449, 0.657186, 0.920503", \
            "0.659302, 0.710081, 0.961829", \
            "0.853265, 0.903934, 1.14282");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0715243, 0.129009, 0.464907", \
            "0.0718217, 0.128992, 0.464909", \
            "0.07176, 0.129151, 0.464805");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.607049, 0.679397, 1.08868", \
            "0.660649, 0.732838, 1.14177", \
            "0.886327, 0.958598, 1.3675");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0888813, 0.188301, 0.761049", \
            "0.0887169, 0.188293, 0.761063", \
            "0.0888136, 0.188344, 0.761046");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.585539, 0.636232, 0.875081", \
            "0.638603, 0.689562, 0.928671", \
            "0.845953, 0.896742, 1.13604");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0714932, 0.128975, 0.464945", \
            "0.0715075, 0.129002, 0.464948", \
            "0.0711993, 0.129078, 0.464965");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.237988, 0.308612, 0.716467", \
            "0.291403, 0.361634, 0.769249", \
            "0.501968, 0.572435, 0.982307");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0784738, 0.176682, 0.756421", \
            "0.0781814, 0.176094, 0.756293", \
            "0.0837427, 0.17792, 0.757576");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.237665, 0.290766, 0.547065", \
            "0.290011, 0.343425, 0.593491", \
            "0.501577, 0.559049, 0.813375");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0644923, 0.121704, 0.460886", \
            "0.0663227, 0.121987, 0.460889", \
            "0.0734141, 0.123829, 0.459653");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0906037, 0.10703, 0.182453", \
            "0.0900838, 0.106528, 0.182121", \
            "0.0899025, 0.106172, 0.179943");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0807593, 0.0853488, 0.0886571", \
            "0.0802458, 0.0848408, 0.0883187", \
            "0.079821, 0.084468, 0.0880017");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0823893, 0.0934044, 0.159664", \
            "0.0820476, 0.0930538, 0.159315", \
            "0.0820822, 0.0930803, 0.15936");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0728286, 0.0721612, 0.0697841", \
            "0.0724237, 0.0717623, 0.0693939", \
            "0.0723034, 0.0717281, 0.0693744");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0328367, 0.0442185, 0.112138", \
            "0.0325211, 0.0439288, 0.111896", \
            "0.0326108, 0.044071, 0.11216");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0240687, 0.0243367, 0.0245809", \
            "0.0234741, 0.0237074, 0.0240428", \
            "0.0234714, 0.0236244, 0.0238902");
        }
      }
    }
    pin ("co") {
      direction : output;
      function : "(!a&b&ci&!SLEEP) | (a&!b&ci&!SLEEP) | (a&b&!ci&!SLEEP) | (a&b&ci&!SLEEP)";
      max_capacitance : 0.05;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.508593, 0.578575, 0.986604", \
            "0.553693, 0.623956, 1.03214", \
            "0.713506, 0.78346, 1.19114");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0773543, 0.180981, 0.799574", \
            "0.0772301, 0.180977, 0.799722", \
            "0.0864471, 0.187363, 0.79729");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.635215, 0.686403, 0.94196", \
            "0.687628, 0.73903, 0.99469", \
            "0.883429, 0.934558, 1.19008");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0664282, 0.123603, 0.462113", \
            "0.0667138, 0.123524, 0.462095", \
            "0.0718436, 0.12363, 0.462115");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.514923, 0.584958, 0.9932", \
            "0.55315, 0.623347, 1.03208", \
            "0.682894, 0.753163, 1.16119");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0794173, 0.179478, 0.75695", \
            "0.0793993, 0.17944, 0.756926", \
            "0.0791506, 0.179384, 0.756937");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.669787, 0.721257, 0.980691", \
            "0.722184, 0.773791, 1.03365", \
            "0.946971, 0.998414, 1.25835");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0665095, 0.12359, 0.462179", \
            "0.0667213, 0.123516, 0.46215", \
            "0.0668, 0.123639, 0.462181");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.175183, 0.245903, 0.655504", \
            "0.220111, 0.290463, 0.700135", \
            "0.345853, 0.41476, 0.822338");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0758482, 0.176072, 0.756502", \
            "0.0764408, 0.176023, 0.756386", \
            "0.0814007, 0.17431, 0.755741");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.223069, 0.275392, 0.546329", \
            "0.269052, 0.321455, 0.592293", \
            "0.470456, 0.527942, 0.805308");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0629012, 0.12012, 0.461659", \
            "0.0640329, 0.119792, 0.461588", \
            "0.0726098, 0.12794, 0.465649");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0734039, 0.0836752, 0.147235", \
            "0.0725259, 0.0827997, 0.14639", \
            "0.0720122, 0.0822238, 0.146048");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0973466, 0.108216, 0.174044", \
            "0.0971179, 0.108018, 0.173871", \
            "0.0972596, 0.108148, 0.174046");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0731835, 0.0839509, 0.149964", \
            "0.0726485, 0.0834292, 0.149448", \
            "0.0723567, 0.0832161, 0.14921");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0969442, 0.107457, 0.171717", \
            "0.0967866, 0.107287, 0.171554", \
            "0.0970566, 0.107525, 0.17182");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.025028, 0.0369504, 0.105682", \
            "0.0240212, 0.0358495, 0.104738", \
            "0.0241011, 0.035716, 0.104356");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0511617, 0.0624056, 0.130046", \
            "0.0508336, 0.0621424, 0.129845", \
            "0.051245, 0.0627106, 0.130611");
        }
      }
    }
  }
  cell ("itsy_fa_slice_odd") {
    area : 88.8352;
    cell_leakage_power : 2.634;
    leakage_power () {
      when : "!a&!b&!ci&!SLEEP";
      value : 5.60804;
    }
    leakage_power () {
      when : "!a&!b&!ci&SLEEP";
      value : 0.0137004;
    }
    leakage_power () {
      when : "!a&!b&ci&!SLEEP";
      value : 9.7401;
    }
    leakage_power () {
      when : "!a&!b&ci&SLEEP";
      value : 0.0225731;
    }
    leakage_power () {
      when : "!a&b&!ci&!SLEEP";
      value : 0.0145924;
    }
    leakage_power () {
      when : "!a&b&!ci&SLEEP";
      value : 0.0192266;
    }
    leakage_power () {
      when : "!a&b&ci&!SLEEP";
      value : 0.0151379;
    }
    leakage_power () {
      when : "!a&b&ci&SLEEP";
      value : 0.0280992;
    }
    leakage_power () {
      when : "a&!b&!ci&!SLEEP";
      value : 5.60727;
    }
    leakage_power () {
      when : "a&!b&!ci&SLEEP";
      value : 0.0225799;
    }
    leakage_power () {
      when : "a&!b&ci&!SLEEP";
      value : 5.60781;
    }
    leakage_power () {
      when : "a&!b&ci&SLEEP";
      value : 0.0312121;
    }
    leakage_power () {
      when : "a&b&!ci&!SLEEP";
      value : 5.60868;
    }
    leakage_power () {
      when : "a&b&!ci&SLEEP";
      value : 0.027817;
    }
    leakage_power () {
      when : "a&b&ci&!SLEEP";
      value : 9.74075;
    }
    leakage_power () {
      when : "a&b&ci&SLEEP";
      value : 0.0364493;
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : primary_power;
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : primary_ground;
    }
    pin ("a") {
      direction : input;
      capacitance : 0.0112527;
      rise_capacitance : 0.0125007;
      fall_capacitance : 0.0100046;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("b") {
      direction : input;
      capacitance : 0.00484084;
      rise_capacitance : 0.00486085;
      fall_capacitance : 0.00482082;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("ci") {
      direction : input;
      capacitance : 0.00920813;
      rise_capacitance : 0.00922815;
      fall_capacitance : 0.00918812;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0211133;
      rise_capacitance : 0.021113;
      fall_capacitance : 0.0211137;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("s") {
      direction : output;
      function : "(!a&!b&ci&!SLEEP) | (!a&b&!ci&!SLEEP) | (a&!b&!ci&!SLEEP) | (a&b&ci&!SLEEP)";
      max_capacitance : 0.05;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "a";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.619233, 0.707857, 1.14946", \
            "0.66196, 0.750622, 1.1928", \
            "0.86205, 0.930768, 1.33702");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.08889, 0.188338, 0.761066", \
            "0.0887601, 0.188313, 0.761073", \
            "0.0888859, 0.188409, 0.761087");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.606449, 0.657186, 0.920503", \
            "0.659302, 0.710081, 0.961829", \
            "0.853265, 0.903934, 1.14282");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0715243, 0.129009, 0.464907", \
            "0.0718217, 0.128992, 0.464909", \
            "0.07176, 0.129151, 0.464805");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.607049, 0.679397, 1.08868", \
            "0.660649, 0.732838, 1.14177", \
            "0.886327, 0.958598, 1.3675");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0888813, 0.188301, 0.761049", \
            "0.0887169, 0.188293, 0.761063", \
            "0.0888136, 0.188344, 0.761046");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.585539, 0.636232, 0.875081", \
            "0.638603, 0.689562, 0.928671", \
            "0.845953, 0.896742, 1.13604");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0714932, 0.128975, 0.464945", \
            "0.0715075, 0.129002, 0.464948", \
            "0.0711993, 0.129078, 0.464965");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.237988, 0.308612, 0.716467", \
            "0.291403, 0.361634, 0.769249", \
            "0.501968, 0.572435, 0.982307");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0784738, 0.176682, 0.756421", \
            "0.0781814, 0.176094, 0.756293", \
            "0.0837427, 0.17792, 0.757576");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.237665, 0.290766, 0.547065", \
            "0.290011, 0.343425, 0.593491", \
            "0.501577, 0.559049, 0.813375");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0644923, 0.121704, 0.460886", \
            "0.0663227, 0.121987, 0.460889", \
            "0.0734141, 0.123829, 0.459653");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0906037, 0.10703, 0.182453", \
            "0.0900838, 0.106528, 0.182121", \
            "0.0899025, 0.106172, 0.179943");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0807593, 0.0853488, 0.0886571", \
            "0.0802458, 0.0848408, 0.0883187", \
            "0.079821, 0.084468, 0.0880017");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0823893, 0.0934044, 0.159664", \
            "0.0820476, 0.0930538, 0.159315", \
            "0.0820822, 0.0930803, 0.15936");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0728286, 0.0721612, 0.0697841", \
            "0.0724237, 0.0717623, 0.0693939", \
            "0.0723034, 0.0717281, 0.0693744");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0328367, 0.0442185, 0.112138", \
            "0.0325211, 0.0439288, 0.111896", \
            "0.0326108, 0.044071, 0.11216");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0240687, 0.0243367, 0.0245809", \
            "0.0234741, 0.0237074, 0.0240428", \
            "0.0234714, 0.0236244, 0.0238902");
        }
      }
    }
    pin ("co") {
      direction : output;
      function : "(!a&b&ci&!SLEEP) | (a&!b&ci&!SLEEP) | (a&b&!ci&!SLEEP) | (a&b&ci&!SLEEP)";
      max_capacitance : 0.05;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.508593, 0.578575, 0.986604", \
            "0.553693, 0.623956, 1.03214", \
            "0.713506, 0.78346, 1.19114");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0773543, 0.180981, 0.799574", \
            "0.0772301, 0.180977, 0.799722", \
            "0.0864471, 0.187363, 0.79729");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.635215, 0.686403, 0.94196", \
            "0.687628, 0.73903, 0.99469", \
            "0.883429, 0.934558, 1.19008");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0664282, 0.123603, 0.462113", \
            "0.0667138, 0.123524, 0.462095", \
            "0.0718436, 0.12363, 0.462115");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.514923, 0.584958, 0.9932", \
            "0.55315, 0.623347, 1.03208", \
            "0.682894, 0.753163, 1.16119");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0794173, 0.179478, 0.75695", \
            "0.0793993, 0.17944, 0.756926", \
            "0.0791506, 0.179384, 0.756937");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.669787, 0.721257, 0.980691", \
            "0.722184, 0.773791, 1.03365", \
            "0.946971, 0.998414, 1.25835");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0665095, 0.12359, 0.462179", \
            "0.0667213, 0.123516, 0.46215", \
            "0.0668, 0.123639, 0.462181");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.175183, 0.245903, 0.655504", \
            "0.220111, 0.290463, 0.700135", \
            "0.345853, 0.41476, 0.822338");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0758482, 0.176072, 0.756502", \
            "0.0764408, 0.176023, 0.756386", \
            "0.0814007, 0.17431, 0.755741");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.223069, 0.275392, 0.546329", \
            "0.269052, 0.321455, 0.592293", \
            "0.470456, 0.527942, 0.805308");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0629012, 0.12012, 0.461659", \
            "0.0640329, 0.119792, 0.461588", \
            "0.0726098, 0.12794, 0.465649");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0734039, 0.0836752, 0.147235", \
            "0.0725259, 0.0827997, 0.14639", \
            "0.0720122, 0.0822238, 0.146048");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0973466, 0.108216, 0.174044", \
            "0.0971179, 0.108018, 0.173871", \
            "0.0972596, 0.108148, 0.174046");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0731835, 0.0839509, 0.149964", \
            "0.0726485, 0.0834292, 0.149448", \
            "0.0723567, 0.0832161, 0.14921");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0969442, 0.107457, 0.171717", \
            "0.0967866, 0.107287, 0.171554", \
            "0.0970566, 0.107525, 0.17182");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.025028, 0.0369504, 0.105682", \
            "0.0240212, 0.0358495, 0.104738", \
            "0.0241011, 0.035716, 0.104356");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0511617, 0.0624056, 0.130046", \
            "0.0508336, 0.0621424, 0.129845", \
            "0.051245, 0.0627106, 0.130611");
        }
      }
    }
  }
}
