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
    cell_leakage_power : 2.63378;
    leakage_power () {
      when : "!a&!b&!ci&!SLEEP";
      value : 5.60781;
    }
    leakage_power () {
      when : "!a&!b&!ci&SLEEP";
      value : 0.0134637;
    }
    leakage_power () {
      when : "!a&!b&ci&!SLEEP";
      value : 9.73992;
    }
    leakage_power () {
      when : "!a&!b&ci&SLEEP";
      value : 0.0223456;
    }
    leakage_power () {
      when : "!a&b&!ci&!SLEEP";
      value : 0.0143597;
    }
    leakage_power () {
      when : "!a&b&!ci&SLEEP";
      value : 0.0189897;
    }
    leakage_power () {
      when : "!a&b&ci&!SLEEP";
      value : 0.014914;
    }
    leakage_power () {
      when : "!a&b&ci&SLEEP";
      value : 0.0278716;
    }
    leakage_power () {
      when : "a&!b&!ci&!SLEEP";
      value : 5.60704;
    }
    leakage_power () {
      when : "a&!b&!ci&SLEEP";
      value : 0.0223431;
    }
    leakage_power () {
      when : "a&!b&ci&!SLEEP";
      value : 5.60759;
    }
    leakage_power () {
      when : "a&!b&ci&SLEEP";
      value : 0.0309845;
    }
    leakage_power () {
      when : "a&b&!ci&!SLEEP";
      value : 5.60845;
    }
    leakage_power () {
      when : "a&b&!ci&SLEEP";
      value : 0.0275801;
    }
    leakage_power () {
      when : "a&b&ci&!SLEEP";
      value : 9.74056;
    }
    leakage_power () {
      when : "a&b&ci&SLEEP";
      value : 0.0362218;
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
      capacitance : 0.0107654;
      rise_capacitance : 0.0123172;
      fall_capacitance : 0.00921347;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("b") {
      direction : input;
      capacitance : 0.0042559;
      rise_capacitance : 0.0042771;
      fall_capacitance : 0.00423471;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("ci") {
      direction : input;
      capacitance : 0.00959185;
      rise_capacitance : 0.00961394;
      fall_capacitance : 0.00956975;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0171532;
      rise_capacitance : 0.0171532;
      fall_capacitance : 0.0171532;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("s") {
      direction : output;
      /* max_capacitance at input slew 0.8 ns, limited by the table's largest load (the transition is 0.756679 ns there) */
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
          values ("0.658411, 0.749906, 1.20717", \
            "0.700594, 0.792111, 1.2501", \
            "0.904858, 0.974839, 1.38379");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0788867, 0.181203, 0.756686", \
            "0.078816, 0.181159, 0.756676", \
            "0.0789435, 0.181231, 0.756679");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.655606, 0.707622, 0.948071", \
            "0.705855, 0.757819, 0.993335", \
            "0.908191, 0.960157, 1.19587");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0652856, 0.123099, 0.459881", \
            "0.0650409, 0.123063, 0.45988", \
            "0.0656737, 0.123449, 0.459738");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.643596, 0.717256, 1.13071", \
            "0.694266, 0.767878, 1.18147", \
            "0.92367, 0.997354, 1.41081");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0789618, 0.181191, 0.756668", \
            "0.0787845, 0.181154, 0.756665", \
            "0.0789473, 0.181201, 0.756658");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.628755, 0.680887, 0.916999", \
            "0.681023, 0.733039, 0.969216", \
            "0.898995, 0.950964, 1.18739");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0644433, 0.122212, 0.459926", \
            "0.0646226, 0.122231, 0.459923", \
            "0.0642173, 0.122265, 0.459951");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.253836, 0.326505, 0.737852", \
            "0.30629, 0.378341, 0.789317", \
            "0.525117, 0.597486, 1.0112");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0684606, 0.168, 0.749171", \
            "0.0686731, 0.167318, 0.749004", \
            "0.0747533, 0.169086, 0.750155");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.237474, 0.291713, 0.555659", \
            "0.287193, 0.341779, 0.593874", \
            "0.499749, 0.55928, 0.814051");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0584703, 0.116422, 0.45665", \
            "0.0599249, 0.116682, 0.456633", \
            "0.0679356, 0.118443, 0.45289");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.100802, 0.117424, 0.194872", \
            "0.100019, 0.116642, 0.194312", \
            "0.0995825, 0.116155, 0.191356");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0813327, 0.0864488, 0.0914744", \
            "0.0805173, 0.085694, 0.0908492", \
            "0.0799702, 0.0850223, 0.089471");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0929104, 0.103981, 0.169807", \
            "0.0924033, 0.103475, 0.169299", \
            "0.0921615, 0.10324, 0.169089");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0737518, 0.0735226, 0.0710258", \
            "0.0731519, 0.0729762, 0.0704765", \
            "0.0729083, 0.0726783, 0.070233");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0352466, 0.0467229, 0.11445", \
            "0.0348385, 0.046311, 0.1141", \
            "0.0347111, 0.0462591, 0.114329");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0200224, 0.0206667, 0.0211502", \
            "0.0190684, 0.0197166, 0.0202876", \
            "0.0188179, 0.0193109, 0.0198747");
        }
      }
    }
    pin ("co") {
      direction : output;
      /* max_capacitance at input slew 0.8 ns, limited by the table's largest load (the transition is 0.780063 ns there) */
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
          values ("0.547333, 0.617999, 1.02733", \
            "0.592105, 0.662776, 1.07197", \
            "0.748053, 0.818915, 1.22807");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0588949, 0.162303, 0.784674", \
            "0.058763, 0.162182, 0.784913", \
            "0.0734572, 0.169868, 0.780063");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.727022, 0.786757, 1.04331", \
            "0.776827, 0.83641, 1.09327", \
            "0.979704, 1.03903, 1.29573");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0577933, 0.116556, 0.453619", \
            "0.0572272, 0.116558, 0.453595", \
            "0.0671674, 0.119499, 0.454783");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.560824, 0.632867, 1.04404", \
            "0.599798, 0.671686, 1.08269", \
            "0.724196, 0.795207, 1.20448");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0594582, 0.158092, 0.740267", \
            "0.0593938, 0.158062, 0.740258", \
            "0.0587659, 0.158028, 0.740235");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.726922, 0.785512, 1.04655", \
            "0.778649, 0.837014, 1.09789", \
            "1.00671, 1.06517, 1.32632");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0587285, 0.116974, 0.454101", \
            "0.0581387, 0.116979, 0.454076", \
            "0.0587158, 0.11705, 0.454089");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.185756, 0.257344, 0.669267", \
            "0.227761, 0.298758, 0.710723", \
            "0.370006, 0.440719, 0.84923");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0565648, 0.15635, 0.740278", \
            "0.0572699, 0.156311, 0.740209", \
            "0.0664912, 0.155281, 0.738783");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.246588, 0.30465, 0.578676", \
            "0.290281, 0.348437, 0.622514", \
            "0.498137, 0.562482, 0.844574");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0560594, 0.11507, 0.453669", \
            "0.0577661, 0.114763, 0.453631", \
            "0.0654748, 0.122692, 0.457403");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0715343, 0.0820871, 0.145313", \
            "0.070362, 0.0808934, 0.144119", \
            "0.069547, 0.0799604, 0.143602");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.110367, 0.121204, 0.186351", \
            "0.109955, 0.120807, 0.185994", \
            "0.109886, 0.120809, 0.186109");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0721796, 0.0831662, 0.148966", \
            "0.0714617, 0.0824442, 0.148252", \
            "0.0709899, 0.0819699, 0.147769");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.108971, 0.119469, 0.182744", \
            "0.108687, 0.119196, 0.182476", \
            "0.108706, 0.119199, 0.182522");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0168377, 0.0290056, 0.0980088", \
            "0.0153932, 0.0274559, 0.0966122", \
            "0.0151929, 0.0267967, 0.0956273");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0588345, 0.0700726, 0.137215", \
            "0.0585212, 0.0698022, 0.137005", \
            "0.0586642, 0.0702154, 0.137922");
        }
      }
    }
  }
}
