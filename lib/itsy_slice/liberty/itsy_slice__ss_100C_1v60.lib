/* Liberty of our own cells, written by itsy_slice.characterize.liberty from ngspice
   measurements (itsy_slice.characterize.nldm). Corner ss: section ss of
   libs.tech/combined/sky130.lib.spice, 1.60 V, 100 C.
   Inputs: ideal linear ramps, 0-100 % in slew/0.6; loads: ideal capacitors on every output.
   Delay 50 %-50 %; transition 20 %-80 % of Vdd, slew_derate_from_library 1.
   An arc with several sensitising conditions gets the worst case of them (delay, transition);
   internal energy (rise_power/fall_power, pJ) = supply energy - static part - C_load*Vdd^2/2, their mean.
   Leakage per input state at the DC point; cell_leakage_power is their equal-weight mean. */
library ("itsy_slice__ss_100C_1v60") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_voltage : 1.6;
  nom_temperature : 100;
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
  voltage_map ("VPWR", 1.6);
  operating_conditions ("ss_100C_1v60") {
    process : 1;
    voltage : 1.6;
    temperature : 100;
  }
  default_operating_conditions : "ss_100C_1v60";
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
    cell_leakage_power : 4.26617;
    leakage_power () {
      when : "!a&!b&!ci&!SLEEP";
      value : 8.01622;
    }
    leakage_power () {
      when : "!a&!b&!ci&SLEEP";
      value : 0.0716847;
    }
    leakage_power () {
      when : "!a&!b&ci&!SLEEP";
      value : 17.6611;
    }
    leakage_power () {
      when : "!a&!b&ci&SLEEP";
      value : 0.0860282;
    }
    leakage_power () {
      when : "!a&b&!ci&!SLEEP";
      value : 0.0456114;
    }
    leakage_power () {
      when : "!a&b&!ci&SLEEP";
      value : 0.0726487;
    }
    leakage_power () {
      when : "!a&b&ci&!SLEEP";
      value : 0.0598126;
    }
    leakage_power () {
      when : "!a&b&ci&SLEEP";
      value : 0.0869921;
    }
    leakage_power () {
      when : "a&!b&!ci&!SLEEP";
      value : 8.0287;
    }
    leakage_power () {
      when : "a&!b&!ci&SLEEP";
      value : 0.0865011;
    }
    leakage_power () {
      when : "a&!b&ci&!SLEEP";
      value : 8.0429;
    }
    leakage_power () {
      when : "a&!b&ci&SLEEP";
      value : 0.100053;
    }
    leakage_power () {
      when : "a&b&!ci&!SLEEP";
      value : 8.03465;
    }
    leakage_power () {
      when : "a&b&!ci&SLEEP";
      value : 0.0863854;
    }
    leakage_power () {
      when : "a&b&ci&!SLEEP";
      value : 17.6795;
    }
    leakage_power () {
      when : "a&b&ci&SLEEP";
      value : 0.0999371;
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
      capacitance : 0.0112032;
      rise_capacitance : 0.0124168;
      fall_capacitance : 0.00998969;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("b") {
      direction : input;
      capacitance : 0.00476867;
      rise_capacitance : 0.00478812;
      fall_capacitance : 0.00474922;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("ci") {
      direction : input;
      capacitance : 0.00921143;
      rise_capacitance : 0.00923765;
      fall_capacitance : 0.00918522;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0209324;
      rise_capacitance : 0.0209314;
      fall_capacitance : 0.0209333;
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
          values ("0.96899, 1.09418, 1.71667", \
            "1.02558, 1.15076, 1.77581", \
            "1.21919, 1.33005, 1.94764");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.124493, 0.257437, 1.03648", \
            "0.124447, 0.257447, 1.03648", \
            "0.124501, 0.257445, 1.03648");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.951093, 1.03039, 1.46672", \
            "1.00617, 1.08549, 1.52163", \
            "1.24328, 1.32255, 1.70264");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.111937, 0.205084, 0.764187", \
            "0.111862, 0.20509, 0.764187", \
            "0.111977, 0.205137, 0.764201");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.938073, 1.03836, 1.60635", \
            "0.996732, 1.09708, 1.66513", \
            "1.25183, 1.35217, 1.92019");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.124455, 0.257435, 1.03647", \
            "0.124486, 0.257419, 1.03647", \
            "0.124472, 0.257419, 1.03647");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.920699, 1.00008, 1.38419", \
            "0.973708, 1.0531, 1.43384", \
            "1.22564, 1.30499, 1.68602");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.111301, 0.204347, 0.764211", \
            "0.111244, 0.204332, 0.76421", \
            "0.1113, 0.204311, 0.764212");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.369488, 0.466755, 1.03215", \
            "0.422838, 0.519953, 1.08522", \
            "0.678324, 0.776282, 1.34221");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.110969, 0.241067, 1.02943", \
            "0.111233, 0.240691, 1.02934", \
            "0.115697, 0.241767, 1.02949");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.36668, 0.449274, 0.882265", \
            "0.424189, 0.507019, 0.937876", \
            "0.672356, 0.757052, 1.1583");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.104407, 0.19649, 0.759107", \
            "0.104967, 0.196982, 0.75903", \
            "0.106249, 0.192978, 0.759558");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.072508, 0.0856261, 0.146311", \
            "0.0721514, 0.0852841, 0.146388", \
            "0.0718487, 0.0849549, 0.144905");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0648862, 0.068609, 0.0706448", \
            "0.0645099, 0.068252, 0.0704309", \
            "0.0640964, 0.0678228, 0.0693867");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0657917, 0.0745627, 0.126946", \
            "0.0655422, 0.0743129, 0.126701", \
            "0.0653174, 0.0740828, 0.126489");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0583942, 0.0579664, 0.056052", \
            "0.0581045, 0.0576783, 0.0557701", \
            "0.0578628, 0.0574278, 0.0555291");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0264088, 0.0353837, 0.0889924", \
            "0.0261891, 0.035174, 0.0888081", \
            "0.0260171, 0.0350525, 0.0887812");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0195637, 0.0197616, 0.0199412", \
            "0.019147, 0.0193303, 0.0195643", \
            "0.0187855, 0.0189391, 0.0191523");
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
          values ("0.821626, 0.917998, 1.48322", \
            "0.873015, 0.969359, 1.53451", \
            "1.11076, 1.20723, 1.77238");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.107234, 0.247546, 1.09487", \
            "0.107268, 0.246937, 1.09564", \
            "0.112538, 0.251455, 1.09275");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.985815, 1.06807, 1.48552", \
            "1.04089, 1.12325, 1.54088", \
            "1.27807, 1.36027, 1.778");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.103599, 0.196842, 0.760389", \
            "0.103625, 0.196778, 0.760378", \
            "0.103583, 0.196855, 0.760365");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.832853, 0.92932, 1.49464", \
            "0.880743, 0.977203, 1.54245", \
            "1.09247, 1.18899, 1.75425");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.110495, 0.245062, 1.03044", \
            "0.110565, 0.245072, 1.03044", \
            "0.110459, 0.245073, 1.03044");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("1.05474, 1.13817, 1.56245", \
            "1.11336, 1.19682, 1.62123", \
            "1.36838, 1.45183, 1.87652");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.103643, 0.196906, 0.76055", \
            "0.103615, 0.19689, 0.760553", \
            "0.103649, 0.196913, 0.76053");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.28677, 0.38495, 0.9532", \
            "0.333994, 0.432084, 1.00088", \
            "0.56934, 0.665677, 1.2321");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.106945, 0.241499, 1.02989", \
            "0.106969, 0.241814, 1.03004", \
            "0.109089, 0.239313, 1.02892");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.35851, 0.44165, 0.882947", \
            "0.405028, 0.488091, 0.929602", \
            "0.656865, 0.743572, 1.18744");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.102279, 0.194363, 0.761367", \
            "0.102038, 0.194071, 0.761394", \
            "0.10688, 0.197821, 0.761838");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0591414, 0.067402, 0.117507", \
            "0.0585604, 0.066835, 0.116893", \
            "0.0579196, 0.0661788, 0.116472");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0777661, 0.0864498, 0.13849", \
            "0.0775911, 0.0862832, 0.138338", \
            "0.0774905, 0.0862258, 0.138312");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.058875, 0.0674763, 0.119554", \
            "0.0585169, 0.0671225, 0.119203", \
            "0.0581656, 0.0667529, 0.11885");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.077446, 0.0859046, 0.136766", \
            "0.0773003, 0.0857591, 0.136631", \
            "0.0772332, 0.0856934, 0.13657");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.02047, 0.0298581, 0.0841536", \
            "0.0197476, 0.0290909, 0.0834815", \
            "0.0191604, 0.0283719, 0.0826374");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0410573, 0.0499255, 0.103282", \
            "0.0408116, 0.049701, 0.103096", \
            "0.0407527, 0.0497653, 0.103307");
        }
      }
    }
  }
  cell ("itsy_fa_slice_odd") {
    area : 88.8352;
    cell_leakage_power : 4.26617;
    leakage_power () {
      when : "!a&!b&!ci&!SLEEP";
      value : 8.01622;
    }
    leakage_power () {
      when : "!a&!b&!ci&SLEEP";
      value : 0.0716847;
    }
    leakage_power () {
      when : "!a&!b&ci&!SLEEP";
      value : 17.6611;
    }
    leakage_power () {
      when : "!a&!b&ci&SLEEP";
      value : 0.0860282;
    }
    leakage_power () {
      when : "!a&b&!ci&!SLEEP";
      value : 0.0456114;
    }
    leakage_power () {
      when : "!a&b&!ci&SLEEP";
      value : 0.0726487;
    }
    leakage_power () {
      when : "!a&b&ci&!SLEEP";
      value : 0.0598126;
    }
    leakage_power () {
      when : "!a&b&ci&SLEEP";
      value : 0.0869921;
    }
    leakage_power () {
      when : "a&!b&!ci&!SLEEP";
      value : 8.0287;
    }
    leakage_power () {
      when : "a&!b&!ci&SLEEP";
      value : 0.0865011;
    }
    leakage_power () {
      when : "a&!b&ci&!SLEEP";
      value : 8.0429;
    }
    leakage_power () {
      when : "a&!b&ci&SLEEP";
      value : 0.100053;
    }
    leakage_power () {
      when : "a&b&!ci&!SLEEP";
      value : 8.03465;
    }
    leakage_power () {
      when : "a&b&!ci&SLEEP";
      value : 0.0863854;
    }
    leakage_power () {
      when : "a&b&ci&!SLEEP";
      value : 17.6795;
    }
    leakage_power () {
      when : "a&b&ci&SLEEP";
      value : 0.0999371;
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
      capacitance : 0.0112032;
      rise_capacitance : 0.0124168;
      fall_capacitance : 0.00998969;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("b") {
      direction : input;
      capacitance : 0.00476867;
      rise_capacitance : 0.00478812;
      fall_capacitance : 0.00474922;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("ci") {
      direction : input;
      capacitance : 0.00921143;
      rise_capacitance : 0.00923765;
      fall_capacitance : 0.00918522;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0209324;
      rise_capacitance : 0.0209314;
      fall_capacitance : 0.0209333;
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
          values ("0.96899, 1.09418, 1.71667", \
            "1.02558, 1.15076, 1.77581", \
            "1.21919, 1.33005, 1.94764");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.124493, 0.257437, 1.03648", \
            "0.124447, 0.257447, 1.03648", \
            "0.124501, 0.257445, 1.03648");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.951093, 1.03039, 1.46672", \
            "1.00617, 1.08549, 1.52163", \
            "1.24328, 1.32255, 1.70264");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.111937, 0.205084, 0.764187", \
            "0.111862, 0.20509, 0.764187", \
            "0.111977, 0.205137, 0.764201");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.938073, 1.03836, 1.60635", \
            "0.996732, 1.09708, 1.66513", \
            "1.25183, 1.35217, 1.92019");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.124455, 0.257435, 1.03647", \
            "0.124486, 0.257419, 1.03647", \
            "0.124472, 0.257419, 1.03647");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.920699, 1.00008, 1.38419", \
            "0.973708, 1.0531, 1.43384", \
            "1.22564, 1.30499, 1.68602");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.111301, 0.204347, 0.764211", \
            "0.111244, 0.204332, 0.76421", \
            "0.1113, 0.204311, 0.764212");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.369488, 0.466755, 1.03215", \
            "0.422838, 0.519953, 1.08522", \
            "0.678324, 0.776282, 1.34221");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.110969, 0.241067, 1.02943", \
            "0.111233, 0.240691, 1.02934", \
            "0.115697, 0.241767, 1.02949");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.36668, 0.449274, 0.882265", \
            "0.424189, 0.507019, 0.937876", \
            "0.672356, 0.757052, 1.1583");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.104407, 0.19649, 0.759107", \
            "0.104967, 0.196982, 0.75903", \
            "0.106249, 0.192978, 0.759558");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.072508, 0.0856261, 0.146311", \
            "0.0721514, 0.0852841, 0.146388", \
            "0.0718487, 0.0849549, 0.144905");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0648862, 0.068609, 0.0706448", \
            "0.0645099, 0.068252, 0.0704309", \
            "0.0640964, 0.0678228, 0.0693867");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0657917, 0.0745627, 0.126946", \
            "0.0655422, 0.0743129, 0.126701", \
            "0.0653174, 0.0740828, 0.126489");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0583942, 0.0579664, 0.056052", \
            "0.0581045, 0.0576783, 0.0557701", \
            "0.0578628, 0.0574278, 0.0555291");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0264088, 0.0353837, 0.0889924", \
            "0.0261891, 0.035174, 0.0888081", \
            "0.0260171, 0.0350525, 0.0887812");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0195637, 0.0197616, 0.0199412", \
            "0.019147, 0.0193303, 0.0195643", \
            "0.0187855, 0.0189391, 0.0191523");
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
          values ("0.821626, 0.917998, 1.48322", \
            "0.873015, 0.969359, 1.53451", \
            "1.11076, 1.20723, 1.77238");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.107234, 0.247546, 1.09487", \
            "0.107268, 0.246937, 1.09564", \
            "0.112538, 0.251455, 1.09275");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.985815, 1.06807, 1.48552", \
            "1.04089, 1.12325, 1.54088", \
            "1.27807, 1.36027, 1.778");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.103599, 0.196842, 0.760389", \
            "0.103625, 0.196778, 0.760378", \
            "0.103583, 0.196855, 0.760365");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.832853, 0.92932, 1.49464", \
            "0.880743, 0.977203, 1.54245", \
            "1.09247, 1.18899, 1.75425");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.110495, 0.245062, 1.03044", \
            "0.110565, 0.245072, 1.03044", \
            "0.110459, 0.245073, 1.03044");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("1.05474, 1.13817, 1.56245", \
            "1.11336, 1.19682, 1.62123", \
            "1.36838, 1.45183, 1.87652");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.103643, 0.196906, 0.76055", \
            "0.103615, 0.19689, 0.760553", \
            "0.103649, 0.196913, 0.76053");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.28677, 0.38495, 0.9532", \
            "0.333994, 0.432084, 1.00088", \
            "0.56934, 0.665677, 1.2321");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.106945, 0.241499, 1.02989", \
            "0.106969, 0.241814, 1.03004", \
            "0.109089, 0.239313, 1.02892");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.35851, 0.44165, 0.882947", \
            "0.405028, 0.488091, 0.929602", \
            "0.656865, 0.743572, 1.18744");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.102279, 0.194363, 0.761367", \
            "0.102038, 0.194071, 0.761394", \
            "0.10688, 0.197821, 0.761838");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0591414, 0.067402, 0.117507", \
            "0.0585604, 0.066835, 0.116893", \
            "0.0579196, 0.0661788, 0.116472");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0777661, 0.0864498, 0.13849", \
            "0.0775911, 0.0862832, 0.138338", \
            "0.0774905, 0.0862258, 0.138312");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.058875, 0.0674763, 0.119554", \
            "0.0585169, 0.0671225, 0.119203", \
            "0.0581656, 0.0667529, 0.11885");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.077446, 0.0859046, 0.136766", \
            "0.0773003, 0.0857591, 0.136631", \
            "0.0772332, 0.0856934, 0.13657");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.02047, 0.0298581, 0.0841536", \
            "0.0197476, 0.0290909, 0.0834815", \
            "0.0191604, 0.0283719, 0.0826374");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0410573, 0.0499255, 0.103282", \
            "0.0408116, 0.049701, 0.103096", \
            "0.0407527, 0.0497653, 0.103307");
        }
      }
    }
  }
}
