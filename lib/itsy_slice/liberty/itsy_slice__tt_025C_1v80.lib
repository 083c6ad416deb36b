/* Liberty of our own cells, written by itsy_slice.characterize.liberty from ngspice
   measurements (itsy_slice.characterize.nldm). Corner tt: section tt of
   libs.tech/combined/sky130.lib.spice, 1.80 V, 25 C. ngspice: .options gmin=1e-15 trtol=1, .temp 25,
   one thread per run (itsy_slice.simsetup, purpose nldm).
   Inputs: ideal linear ramps, 0-100 % in slew/0.6; loads: ideal capacitors on every output.
   Delay 50 %-50 %; transition 20 %-80 % of Vdd, slew_derate_from_library 1.
   An arc with several sensitising conditions gets the worst case of them (delay, transition);
   internal energy (rise_power/fall_power, pJ) = supply energy over a window that ends when every output
   is within 0.1 % of Vdd of its DC level, less the end state's DC supply current x window, less
   C_load*Vdd^2/2; their mean.
   Output pins: max_transition = the largest input slew of the table; max_capacitance = the load
   at which the worst output transition (any arc, rise or fall) at that slew reaches max_transition,
   each arc's transition linear in load between the two bracketing table loads, or the largest
   table load if none reaches it there (a comment in the pin gives the slew and the reason).
   Leakage per input state at the DC point; cell_leakage_power is their equal-weight mean.
   Netlist: Magic flat rc (scripts/magic/extract.tcl): extresist R network, every capacitance once from the C netlist (verify/parasitics.py).
*/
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
    cell_leakage_power : 2.63401;
    leakage_power () {
      when : "!a&!b&!ci&!SLEEP";
      value : 5.60806;
    }
    leakage_power () {
      when : "!a&!b&!ci&SLEEP";
      value : 0.0137002;
    }
    leakage_power () {
      when : "!a&!b&ci&!SLEEP";
      value : 9.74013;
    }
    leakage_power () {
      when : "!a&!b&ci&SLEEP";
      value : 0.0225729;
    }
    leakage_power () {
      when : "!a&b&!ci&!SLEEP";
      value : 0.014609;
    }
    leakage_power () {
      when : "!a&b&!ci&SLEEP";
      value : 0.0192262;
    }
    leakage_power () {
      when : "!a&b&ci&!SLEEP";
      value : 0.0151544;
    }
    leakage_power () {
      when : "!a&b&ci&SLEEP";
      value : 0.0280989;
    }
    leakage_power () {
      when : "a&!b&!ci&!SLEEP";
      value : 5.60729;
    }
    leakage_power () {
      when : "a&!b&!ci&SLEEP";
      value : 0.0225795;
    }
    leakage_power () {
      when : "a&!b&ci&!SLEEP";
      value : 5.60783;
    }
    leakage_power () {
      when : "a&!b&ci&SLEEP";
      value : 0.0312118;
    }
    leakage_power () {
      when : "a&b&!ci&!SLEEP";
      value : 5.60871;
    }
    leakage_power () {
      when : "a&b&!ci&SLEEP";
      value : 0.0278167;
    }
    leakage_power () {
      when : "a&b&ci&!SLEEP";
      value : 9.74078;
    }
    leakage_power () {
      when : "a&b&ci&SLEEP";
      value : 0.036449;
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
      capacitance : 0.0105342;
      rise_capacitance : 0.012046;
      fall_capacitance : 0.00902247;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("b") {
      direction : input;
      capacitance : 0.00425612;
      rise_capacitance : 0.00427731;
      fall_capacitance : 0.00423493;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("ci") {
      direction : input;
      capacitance : 0.00891037;
      rise_capacitance : 0.00893218;
      fall_capacitance : 0.00888856;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0170363;
      rise_capacitance : 0.0170334;
      fall_capacitance : 0.0170393;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("s") {
      direction : output;
      /* max_capacitance at input slew 0.8 ns, limited by the table's largest load (the transition is 0.751689 ns there) */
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
          values ("0.663914, 0.755428, 1.20467", \
            "0.705937, 0.797496, 1.24755", \
            "0.904319, 0.97386, 1.38223");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.076959, 0.178069, 0.751697", \
            "0.0766971, 0.178028, 0.751693", \
            "0.076787, 0.178079, 0.751689");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.654451, 0.706845, 0.94984", \
            "0.70478, 0.757076, 0.99312", \
            "0.906753, 0.959016, 1.19525");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0659343, 0.124086, 0.458054", \
            "0.0657484, 0.124056, 0.458056", \
            "0.0662679, 0.124341, 0.457991");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.646679, 0.720201, 1.13039", \
            "0.697835, 0.771187, 1.18123", \
            "0.926832, 1.00027, 1.41037");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0769276, 0.178027, 0.751678", \
            "0.0768008, 0.178029, 0.751688", \
            "0.0768124, 0.178055, 0.751677");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.627799, 0.680292, 0.916887", \
            "0.680114, 0.732456, 0.969125", \
            "0.898051, 0.950381, 1.18727");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0655133, 0.123141, 0.458096", \
            "0.0654935, 0.123209, 0.458095", \
            "0.0646644, 0.123095, 0.458111");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.251666, 0.323605, 0.732306", \
            "0.304593, 0.375857, 0.784239", \
            "0.523729, 0.595268, 1.006");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0672855, 0.16571, 0.74473", \
            "0.0675287, 0.165073, 0.744593", \
            "0.0742477, 0.166636, 0.745593");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.236993, 0.29149, 0.557815", \
            "0.286824, 0.341629, 0.595569", \
            "0.49941, 0.55917, 0.813979");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0589486, 0.116764, 0.455248", \
            "0.0604182, 0.11702, 0.455249", \
            "0.06771, 0.118188, 0.452498");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0990825, 0.115811, 0.192862", \
            "0.0983073, 0.115042, 0.192349", \
            "0.0978922, 0.114556, 0.189954");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.083899, 0.0890143, 0.0938103", \
            "0.0830905, 0.0882607, 0.0930992", \
            "0.0826298, 0.0876667, 0.0922973");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0910422, 0.102195, 0.168196", \
            "0.0905365, 0.101686, 0.167684", \
            "0.0903142, 0.101449, 0.167475");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0761456, 0.0758854, 0.0733829", \
            "0.0755408, 0.0753293, 0.0728313", \
            "0.0753132, 0.0750478, 0.07259");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0338274, 0.0453514, 0.113167", \
            "0.0334091, 0.0449363, 0.112802", \
            "0.0332526, 0.0448181, 0.112949");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0219569, 0.0225708, 0.02297", \
            "0.0210036, 0.0216269, 0.0221311", \
            "0.0207341, 0.0212439, 0.0217944");
        }
      }
    }
    pin ("co") {
      direction : output;
      /* max_capacitance at input slew 0.8 ns, limited by the table's largest load (the transition is 0.789309 ns there) */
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
          values ("0.543273, 0.613872, 1.02022", \
            "0.587976, 0.658432, 1.06463", \
            "0.745227, 0.81552, 1.22143");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.065549, 0.177304, 0.793733", \
            "0.0653916, 0.1768, 0.794217", \
            "0.0802021, 0.185188, 0.789309");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.700376, 0.756567, 1.01361", \
            "0.750098, 0.806237, 1.06365", \
            "0.952411, 1.00826, 1.26556");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0615864, 0.119778, 0.457764", \
            "0.0611765, 0.119808, 0.457731", \
            "0.0697729, 0.119867, 0.457761");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.552175, 0.622557, 1.02991", \
            "0.590148, 0.660531, 1.06831", \
            "0.719963, 0.790628, 1.19687");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0673175, 0.167175, 0.744802", \
            "0.0673339, 0.167181, 0.744796", \
            "0.0670297, 0.167059, 0.744761");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.718526, 0.773425, 1.03062", \
            "0.769888, 0.824884, 1.08186", \
            "0.998109, 1.05299, 1.31035");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.062099, 0.120034, 0.458106", \
            "0.0622876, 0.119999, 0.458076", \
            "0.0622816, 0.120068, 0.458096");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.178552, 0.250105, 0.660292", \
            "0.221765, 0.292871, 0.703244", \
            "0.358387, 0.428351, 0.836037");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0641079, 0.164316, 0.744652", \
            "0.0647305, 0.164315, 0.744537", \
            "0.0726539, 0.163038, 0.743483");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.234328, 0.289676, 0.56165", \
            "0.279402, 0.334542, 0.606512", \
            "0.484824, 0.54559, 0.825201");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0593136, 0.117599, 0.457563", \
            "0.0602483, 0.11722, 0.457507", \
            "0.0686779, 0.125296, 0.461566");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.074658, 0.0852692, 0.148384", \
            "0.0735009, 0.0840825, 0.147228", \
            "0.0727991, 0.0832524, 0.146651");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.10808, 0.119066, 0.184773", \
            "0.107662, 0.118681, 0.184433", \
            "0.107605, 0.118669, 0.184518");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0742794, 0.0852689, 0.151099", \
            "0.0735516, 0.0845344, 0.150385", \
            "0.0731226, 0.0840959, 0.149912");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.107905, 0.118537, 0.182171", \
            "0.107619, 0.118254, 0.181888", \
            "0.107633, 0.118246, 0.181938");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.02068, 0.0327955, 0.10163", \
            "0.0192395, 0.031266, 0.100284", \
            "0.0189219, 0.0306755, 0.0994738");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0560714, 0.067395, 0.134709", \
            "0.0557253, 0.0670934, 0.134468", \
            "0.0557851, 0.0673864, 0.135208");
        }
      }
    }
  }
  cell ("itsy_fa_slice_odd") {
    area : 88.8352;
    cell_leakage_power : 2.63401;
    leakage_power () {
      when : "!a&!b&!ci&!SLEEP";
      value : 5.60806;
    }
    leakage_power () {
      when : "!a&!b&!ci&SLEEP";
      value : 0.0137002;
    }
    leakage_power () {
      when : "!a&!b&ci&!SLEEP";
      value : 9.74013;
    }
    leakage_power () {
      when : "!a&!b&ci&SLEEP";
      value : 0.0225729;
    }
    leakage_power () {
      when : "!a&b&!ci&!SLEEP";
      value : 0.014609;
    }
    leakage_power () {
      when : "!a&b&!ci&SLEEP";
      value : 0.0192262;
    }
    leakage_power () {
      when : "!a&b&ci&!SLEEP";
      value : 0.0151544;
    }
    leakage_power () {
      when : "!a&b&ci&SLEEP";
      value : 0.0280989;
    }
    leakage_power () {
      when : "a&!b&!ci&!SLEEP";
      value : 5.60729;
    }
    leakage_power () {
      when : "a&!b&!ci&SLEEP";
      value : 0.0225795;
    }
    leakage_power () {
      when : "a&!b&ci&!SLEEP";
      value : 5.60783;
    }
    leakage_power () {
      when : "a&!b&ci&SLEEP";
      value : 0.0312118;
    }
    leakage_power () {
      when : "a&b&!ci&!SLEEP";
      value : 5.60871;
    }
    leakage_power () {
      when : "a&b&!ci&SLEEP";
      value : 0.0278167;
    }
    leakage_power () {
      when : "a&b&ci&!SLEEP";
      value : 9.74078;
    }
    leakage_power () {
      when : "a&b&ci&SLEEP";
      value : 0.036449;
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
      capacitance : 0.0105342;
      rise_capacitance : 0.012046;
      fall_capacitance : 0.00902247;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("b") {
      direction : input;
      capacitance : 0.00425612;
      rise_capacitance : 0.00427731;
      fall_capacitance : 0.00423493;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("ci") {
      direction : input;
      capacitance : 0.00891037;
      rise_capacitance : 0.00893218;
      fall_capacitance : 0.00888856;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0170363;
      rise_capacitance : 0.0170334;
      fall_capacitance : 0.0170393;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("s") {
      direction : output;
      /* max_capacitance at input slew 0.8 ns, limited by the table's largest load (the transition is 0.751689 ns there) */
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
          values ("0.663914, 0.755428, 1.20467", \
            "0.705937, 0.797496, 1.24755", \
            "0.904319, 0.97386, 1.38223");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.076959, 0.178069, 0.751697", \
            "0.0766971, 0.178028, 0.751693", \
            "0.076787, 0.178079, 0.751689");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.654451, 0.706845, 0.94984", \
            "0.70478, 0.757076, 0.99312", \
            "0.906753, 0.959016, 1.19525");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0659343, 0.124086, 0.458054", \
            "0.0657484, 0.124056, 0.458056", \
            "0.0662679, 0.124341, 0.457991");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.646679, 0.720201, 1.13039", \
            "0.697835, 0.771187, 1.18123", \
            "0.926832, 1.00027, 1.41037");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0769276, 0.178027, 0.751678", \
            "0.0768008, 0.178029, 0.751688", \
            "0.0768124, 0.178055, 0.751677");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.627799, 0.680292, 0.916887", \
            "0.680114, 0.732456, 0.969125", \
            "0.898051, 0.950381, 1.18727");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0655133, 0.123141, 0.458096", \
            "0.0654935, 0.123209, 0.458095", \
            "0.0646644, 0.123095, 0.458111");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.251666, 0.323605, 0.732306", \
            "0.304593, 0.375857, 0.784239", \
            "0.523729, 0.595268, 1.006");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0672855, 0.16571, 0.74473", \
            "0.0675287, 0.165073, 0.744593", \
            "0.0742477, 0.166636, 0.745593");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.236993, 0.29149, 0.557815", \
            "0.286824, 0.341629, 0.595569", \
            "0.49941, 0.55917, 0.813979");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0589486, 0.116764, 0.455248", \
            "0.0604182, 0.11702, 0.455249", \
            "0.06771, 0.118188, 0.452498");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0990825, 0.115811, 0.192862", \
            "0.0983073, 0.115042, 0.192349", \
            "0.0978922, 0.114556, 0.189954");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.083899, 0.0890143, 0.0938103", \
            "0.0830905, 0.0882607, 0.0930992", \
            "0.0826298, 0.0876667, 0.0922973");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0910422, 0.102195, 0.168196", \
            "0.0905365, 0.101686, 0.167684", \
            "0.0903142, 0.101449, 0.167475");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0761456, 0.0758854, 0.0733829", \
            "0.0755408, 0.0753293, 0.0728313", \
            "0.0753132, 0.0750478, 0.07259");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0338274, 0.0453514, 0.113167", \
            "0.0334091, 0.0449363, 0.112802", \
            "0.0332526, 0.0448181, 0.112949");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0219569, 0.0225708, 0.02297", \
            "0.0210036, 0.0216269, 0.0221311", \
            "0.0207341, 0.0212439, 0.0217944");
        }
      }
    }
    pin ("co") {
      direction : output;
      /* max_capacitance at input slew 0.8 ns, limited by the table's largest load (the transition is 0.789309 ns there) */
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
          values ("0.543273, 0.613872, 1.02022", \
            "0.587976, 0.658432, 1.06463", \
            "0.745227, 0.81552, 1.22143");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.065549, 0.177304, 0.793733", \
            "0.0653916, 0.1768, 0.794217", \
            "0.0802021, 0.185188, 0.789309");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.700376, 0.756567, 1.01361", \
            "0.750098, 0.806237, 1.06365", \
            "0.952411, 1.00826, 1.26556");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0615864, 0.119778, 0.457764", \
            "0.0611765, 0.119808, 0.457731", \
            "0.0697729, 0.119867, 0.457761");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.552175, 0.622557, 1.02991", \
            "0.590148, 0.660531, 1.06831", \
            "0.719963, 0.790628, 1.19687");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0673175, 0.167175, 0.744802", \
            "0.0673339, 0.167181, 0.744796", \
            "0.0670297, 0.167059, 0.744761");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.718526, 0.773425, 1.03062", \
            "0.769888, 0.824884, 1.08186", \
            "0.998109, 1.05299, 1.31035");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.062099, 0.120034, 0.458106", \
            "0.0622876, 0.119999, 0.458076", \
            "0.0622816, 0.120068, 0.458096");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.178552, 0.250105, 0.660292", \
            "0.221765, 0.292871, 0.703244", \
            "0.358387, 0.428351, 0.836037");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0641079, 0.164316, 0.744652", \
            "0.0647305, 0.164315, 0.744537", \
            "0.0726539, 0.163038, 0.743483");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.234328, 0.289676, 0.56165", \
            "0.279402, 0.334542, 0.606512", \
            "0.484824, 0.54559, 0.825201");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0593136, 0.117599, 0.457563", \
            "0.0602483, 0.11722, 0.457507", \
            "0.0686779, 0.125296, 0.461566");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.074658, 0.0852692, 0.148384", \
            "0.0735009, 0.0840825, 0.147228", \
            "0.0727991, 0.0832524, 0.146651");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.10808, 0.119066, 0.184773", \
            "0.107662, 0.118681, 0.184433", \
            "0.107605, 0.118669, 0.184518");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0742794, 0.0852689, 0.151099", \
            "0.0735516, 0.0845344, 0.150385", \
            "0.0731226, 0.0840959, 0.149912");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.107905, 0.118537, 0.182171", \
            "0.107619, 0.118254, 0.181888", \
            "0.107633, 0.118246, 0.181938");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.02068, 0.0327955, 0.10163", \
            "0.0192395, 0.031266, 0.100284", \
            "0.0189219, 0.0306755, 0.0994738");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0560714, 0.067395, 0.134709", \
            "0.0557253, 0.0670934, 0.134468", \
            "0.0557851, 0.0673864, 0.135208");
        }
      }
    }
  }
}
