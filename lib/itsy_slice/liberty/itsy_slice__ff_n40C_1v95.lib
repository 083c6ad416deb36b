/* Liberty of our own cells, written by itsy_slice.characterize.liberty from ngspice
   measurements (itsy_slice.characterize.nldm). Corner ff: section ff of
   libs.tech/combined/sky130.lib.spice, 1.95 V, -40 C.
   Inputs: ideal linear ramps, 0-100 % in slew/0.6; loads: ideal capacitors on every output.
   Delay 50 %-50 %; transition 20 %-80 % of Vdd, slew_derate_from_library 1.
   An arc with several sensitising conditions gets the worst case of them (delay, transition);
   internal energy (rise_power/fall_power, pJ) = supply energy - static part - C_load*Vdd^2/2, their mean.
   Leakage per input state at the DC point; cell_leakage_power is their equal-weight mean. */
library ("itsy_slice__ff_n40C_1v95") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_voltage : 1.95;
  nom_temperature : -40;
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
  voltage_map ("VPWR", 1.95);
  operating_conditions ("ff_n40C_1v95") {
    process : 1;
    voltage : 1.95;
    temperature : -40;
  }
  default_operating_conditions : "ff_n40C_1v95";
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
    cell_leakage_power : 1.7008;
    leakage_power () {
      when : "!a&!b&!ci&!SLEEP";
      value : 3.84864;
    }
    leakage_power () {
      when : "!a&!b&!ci&SLEEP";
      value : 0.0495389;
    }
    leakage_power () {
      when : "!a&!b&ci&!SLEEP";
      value : 5.51926;
    }
    leakage_power () {
      when : "!a&!b&ci&SLEEP";
      value : 0.0776299;
    }
    leakage_power () {
      when : "!a&b&!ci&!SLEEP";
      value : 0.0451805;
    }
    leakage_power () {
      when : "!a&b&!ci&SLEEP";
      value : 0.0675156;
    }
    leakage_power () {
      when : "!a&b&ci&!SLEEP";
      value : 0.0454318;
    }
    leakage_power () {
      when : "!a&b&ci&SLEEP";
      value : 0.0956067;
    }
    leakage_power () {
      when : "a&!b&!ci&!SLEEP";
      value : 3.84706;
    }
    leakage_power () {
      when : "a&!b&!ci&SLEEP";
      value : 0.0776566;
    }
    leakage_power () {
      when : "a&!b&ci&!SLEEP";
      value : 3.84731;
    }
    leakage_power () {
      when : "a&!b&ci&SLEEP";
      value : 0.105283;
    }
    leakage_power () {
      when : "a&b&!ci&!SLEEP";
      value : 3.84908;
    }
    leakage_power () {
      when : "a&b&!ci&SLEEP";
      value : 0.0951119;
    }
    leakage_power () {
      when : "a&b&ci&!SLEEP";
      value : 5.5197;
    }
    leakage_power () {
      when : "a&b&ci&SLEEP";
      value : 0.122739;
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
      capacitance : 0.0112773;
      rise_capacitance : 0.0125584;
      fall_capacitance : 0.00999613;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("b") {
      direction : input;
      capacitance : 0.00489143;
      rise_capacitance : 0.00491191;
      fall_capacitance : 0.00487095;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("ci") {
      direction : input;
      capacitance : 0.00918165;
      rise_capacitance : 0.00919982;
      fall_capacitance : 0.00916349;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0212272;
      rise_capacitance : 0.0212272;
      fall_capacitance : 0.0212273;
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
          values ("0.453292, 0.528405, 0.90785", \
            "0.481899, 0.556259, 0.935886", \
            "0.673219, 0.734222, 1.09221");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0759444, 0.164342, 0.6714", \
            "0.0758969, 0.16438, 0.671406", \
            "0.0759138, 0.165071, 0.671846");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.441382, 0.478861, 0.658439", \
            "0.490007, 0.52713, 0.699127", \
            "0.6499, 0.686758, 0.864249");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0542719, 0.0949905, 0.32914", \
            "0.0540659, 0.0952296, 0.329127", \
            "0.0535008, 0.0950371, 0.328393");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.450264, 0.513572, 0.872688", \
            "0.498481, 0.5618, 0.920903", \
            "0.691413, 0.754829, 1.11373");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0759134, 0.1643, 0.671382", \
            "0.076095, 0.164331, 0.671434", \
            "0.0762836, 0.164858, 0.671479");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.424748, 0.462097, 0.634743", \
            "0.476257, 0.513481, 0.686388", \
            "0.653356, 0.68994, 0.863233");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0541018, 0.0949159, 0.329184", \
            "0.0538544, 0.0952898, 0.329172", \
            "0.0537368, 0.0951868, 0.329135");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.178314, 0.240708, 0.599894", \
            "0.228887, 0.291049, 0.65002", \
            "0.400874, 0.462535, 0.824148");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0675564, 0.154738, 0.668146", \
            "0.0674935, 0.154371, 0.668015", \
            "0.0730502, 0.155462, 0.670149");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.174815, 0.213825, 0.393113", \
            "0.221761, 0.261188, 0.440393", \
            "0.396202, 0.440792, 0.626054");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0480621, 0.0873428, 0.325152", \
            "0.0504284, 0.0881762, 0.325117", \
            "0.0604927, 0.0962072, 0.324161");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.104852, 0.123794, 0.209644", \
            "0.104208, 0.123135, 0.209038", \
            "0.105055, 0.123804, 0.208788");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0930678, 0.0982426, 0.10264", \
            "0.092452, 0.0975989, 0.102087", \
            "0.0931074, 0.098303, 0.103949");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.09556, 0.108354, 0.186135", \
            "0.0952523, 0.108029, 0.185804", \
            "0.096087, 0.108862, 0.186703");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0841129, 0.0832046, 0.0805622", \
            "0.0836813, 0.0827749, 0.0801485", \
            "0.0845484, 0.0836529, 0.0810454");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.037733, 0.0511054, 0.130885", \
            "0.0374198, 0.0508267, 0.13068", \
            "0.0386305, 0.0520237, 0.131929");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0274116, 0.0277228, 0.0280016", \
            "0.0267481, 0.0270027, 0.0274171", \
            "0.0278312, 0.0279222, 0.0281542");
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
          values ("0.363986, 0.42648, 0.786062", \
            "0.40438, 0.466991, 0.826678", \
            "0.50631, 0.567417, 0.925583");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0677173, 0.161985, 0.698529", \
            "0.0670999, 0.162461, 0.698206", \
            "0.0784707, 0.16494, 0.698289");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.469627, 0.506326, 0.686759", \
            "0.518087, 0.554372, 0.734493", \
            "0.688048, 0.72492, 0.905181");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0515233, 0.0911099, 0.326689", \
            "0.050897, 0.0911606, 0.32669", \
            "0.0613245, 0.0947832, 0.328191");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.369971, 0.433452, 0.793925", \
            "0.400549, 0.462741, 0.821754", \
            "0.463702, 0.526353, 0.885897");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0688942, 0.157499, 0.668503", \
            "0.0685083, 0.157487, 0.668479", \
            "0.0684093, 0.157326, 0.668362");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.481035, 0.517793, 0.700976", \
            "0.52929, 0.566064, 0.74927", \
            "0.721258, 0.757588, 0.940912");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0513593, 0.0910801, 0.326639", \
            "0.0506304, 0.091099, 0.326608", \
            "0.0504552, 0.0912583, 0.3268");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.123794, 0.185955, 0.546135", \
            "0.158268, 0.220065, 0.580279", \
            "0.18992, 0.251026, 0.609507");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.064651, 0.153812, 0.668061", \
            "0.0653462, 0.153792, 0.667853", \
            "0.0751178, 0.154255, 0.667607");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.161789, 0.199635, 0.39054", \
            "0.204369, 0.242328, 0.43318", \
            "0.36659, 0.410716, 0.608903");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0460635, 0.0862866, 0.325357", \
            "0.0468085, 0.0867692, 0.325238", \
            "0.0593271, 0.0985248, 0.331965");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0844226, 0.0962232, 0.17137", \
            "0.0833318, 0.0950934, 0.170345", \
            "0.0838198, 0.0955266, 0.170549");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.112781, 0.12542, 0.20271", \
            "0.11247, 0.125145, 0.202476", \
            "0.113989, 0.126591, 0.203851");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0842718, 0.0968084, 0.174495", \
            "0.0836131, 0.0961514, 0.17384", \
            "0.0842708, 0.0968463, 0.174451");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.112348, 0.124408, 0.199827", \
            "0.112297, 0.124344, 0.199767", \
            "0.113505, 0.125507, 0.201022");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0283674, 0.0423704, 0.123", \
            "0.0272735, 0.0411322, 0.121991", \
            "0.0292018, 0.0427031, 0.12312");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0589229, 0.0721275, 0.151627", \
            "0.058701, 0.0720077, 0.151589", \
            "0.0608134, 0.0742174, 0.153906");
        }
      }
    }
  }
  cell ("itsy_fa_slice_odd") {
    area : 88.8352;
    cell_leakage_power : 1.7008;
    leakage_power () {
      when : "!a&!b&!ci&!SLEEP";
      value : 3.84864;
    }
    leakage_power () {
      when : "!a&!b&!ci&SLEEP";
      value : 0.0495389;
    }
    leakage_power () {
      when : "!a&!b&ci&!SLEEP";
      value : 5.51926;
    }
    leakage_power () {
      when : "!a&!b&ci&SLEEP";
      value : 0.0776299;
    }
    leakage_power () {
      when : "!a&b&!ci&!SLEEP";
      value : 0.0451805;
    }
    leakage_power () {
      when : "!a&b&!ci&SLEEP";
      value : 0.0675156;
    }
    leakage_power () {
      when : "!a&b&ci&!SLEEP";
      value : 0.0454318;
    }
    leakage_power () {
      when : "!a&b&ci&SLEEP";
      value : 0.0956067;
    }
    leakage_power () {
      when : "a&!b&!ci&!SLEEP";
      value : 3.84706;
    }
    leakage_power () {
      when : "a&!b&!ci&SLEEP";
      value : 0.0776566;
    }
    leakage_power () {
      when : "a&!b&ci&!SLEEP";
      value : 3.84731;
    }
    leakage_power () {
      when : "a&!b&ci&SLEEP";
      value : 0.105283;
    }
    leakage_power () {
      when : "a&b&!ci&!SLEEP";
      value : 3.84908;
    }
    leakage_power () {
      when : "a&b&!ci&SLEEP";
      value : 0.0951119;
    }
    leakage_power () {
      when : "a&b&ci&!SLEEP";
      value : 5.5197;
    }
    leakage_power () {
      when : "a&b&ci&SLEEP";
      value : 0.122739;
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
      capacitance : 0.0112773;
      rise_capacitance : 0.0125584;
      fall_capacitance : 0.00999613;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("b") {
      direction : input;
      capacitance : 0.00489143;
      rise_capacitance : 0.00491191;
      fall_capacitance : 0.00487095;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("ci") {
      direction : input;
      capacitance : 0.00918165;
      rise_capacitance : 0.00919982;
      fall_capacitance : 0.00916349;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0212272;
      rise_capacitance : 0.0212272;
      fall_capacitance : 0.0212273;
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
          values ("0.453292, 0.528405, 0.90785", \
            "0.481899, 0.556259, 0.935886", \
            "0.673219, 0.734222, 1.09221");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0759444, 0.164342, 0.6714", \
            "0.0758969, 0.16438, 0.671406", \
            "0.0759138, 0.165071, 0.671846");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.441382, 0.478861, 0.658439", \
            "0.490007, 0.52713, 0.699127", \
            "0.6499, 0.686758, 0.864249");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0542719, 0.0949905, 0.32914", \
            "0.0540659, 0.0952296, 0.329127", \
            "0.0535008, 0.0950371, 0.328393");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.450264, 0.513572, 0.872688", \
            "0.498481, 0.5618, 0.920903", \
            "0.691413, 0.754829, 1.11373");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0759134, 0.1643, 0.671382", \
            "0.076095, 0.164331, 0.671434", \
            "0.0762836, 0.164858, 0.671479");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.424748, 0.462097, 0.634743", \
            "0.476257, 0.513481, 0.686388", \
            "0.653356, 0.68994, 0.863233");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0541018, 0.0949159, 0.329184", \
            "0.0538544, 0.0952898, 0.329172", \
            "0.0537368, 0.0951868, 0.329135");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.178314, 0.240708, 0.599894", \
            "0.228887, 0.291049, 0.65002", \
            "0.400874, 0.462535, 0.824148");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0675564, 0.154738, 0.668146", \
            "0.0674935, 0.154371, 0.668015", \
            "0.0730502, 0.155462, 0.670149");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.174815, 0.213825, 0.393113", \
            "0.221761, 0.261188, 0.440393", \
            "0.396202, 0.440792, 0.626054");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0480621, 0.0873428, 0.325152", \
            "0.0504284, 0.0881762, 0.325117", \
            "0.0604927, 0.0962072, 0.324161");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.104852, 0.123794, 0.209644", \
            "0.104208, 0.123135, 0.209038", \
            "0.105055, 0.123804, 0.208788");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0930678, 0.0982426, 0.10264", \
            "0.092452, 0.0975989, 0.102087", \
            "0.0931074, 0.098303, 0.103949");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.09556, 0.108354, 0.186135", \
            "0.0952523, 0.108029, 0.185804", \
            "0.096087, 0.108862, 0.186703");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0841129, 0.0832046, 0.0805622", \
            "0.0836813, 0.0827749, 0.0801485", \
            "0.0845484, 0.0836529, 0.0810454");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.037733, 0.0511054, 0.130885", \
            "0.0374198, 0.0508267, 0.13068", \
            "0.0386305, 0.0520237, 0.131929");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0274116, 0.0277228, 0.0280016", \
            "0.0267481, 0.0270027, 0.0274171", \
            "0.0278312, 0.0279222, 0.0281542");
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
          values ("0.363986, 0.42648, 0.786062", \
            "0.40438, 0.466991, 0.826678", \
            "0.50631, 0.567417, 0.925583");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0677173, 0.161985, 0.698529", \
            "0.0670999, 0.162461, 0.698206", \
            "0.0784707, 0.16494, 0.698289");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.469627, 0.506326, 0.686759", \
            "0.518087, 0.554372, 0.734493", \
            "0.688048, 0.72492, 0.905181");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0515233, 0.0911099, 0.326689", \
            "0.050897, 0.0911606, 0.32669", \
            "0.0613245, 0.0947832, 0.328191");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.369971, 0.433452, 0.793925", \
            "0.400549, 0.462741, 0.821754", \
            "0.463702, 0.526353, 0.885897");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0688942, 0.157499, 0.668503", \
            "0.0685083, 0.157487, 0.668479", \
            "0.0684093, 0.157326, 0.668362");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.481035, 0.517793, 0.700976", \
            "0.52929, 0.566064, 0.74927", \
            "0.721258, 0.757588, 0.940912");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0513593, 0.0910801, 0.326639", \
            "0.0506304, 0.091099, 0.326608", \
            "0.0504552, 0.0912583, 0.3268");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.123794, 0.185955, 0.546135", \
            "0.158268, 0.220065, 0.580279", \
            "0.18992, 0.251026, 0.609507");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.064651, 0.153812, 0.668061", \
            "0.0653462, 0.153792, 0.667853", \
            "0.0751178, 0.154255, 0.667607");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.161789, 0.199635, 0.39054", \
            "0.204369, 0.242328, 0.43318", \
            "0.36659, 0.410716, 0.608903");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0460635, 0.0862866, 0.325357", \
            "0.0468085, 0.0867692, 0.325238", \
            "0.0593271, 0.0985248, 0.331965");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0844226, 0.0962232, 0.17137", \
            "0.0833318, 0.0950934, 0.170345", \
            "0.0838198, 0.0955266, 0.170549");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.112781, 0.12542, 0.20271", \
            "0.11247, 0.125145, 0.202476", \
            "0.113989, 0.126591, 0.203851");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0842718, 0.0968084, 0.174495", \
            "0.0836131, 0.0961514, 0.17384", \
            "0.0842708, 0.0968463, 0.174451");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.112348, 0.124408, 0.199827", \
            "0.112297, 0.124344, 0.199767", \
            "0.113505, 0.125507, 0.201022");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0283674, 0.0423704, 0.123", \
            "0.0272735, 0.0411322, 0.121991", \
            "0.0292018, 0.0427031, 0.12312");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0589229, 0.0721275, 0.151627", \
            "0.058701, 0.0720077, 0.151589", \
            "0.0608134, 0.0742174, 0.153906");
        }
      }
    }
  }
}
