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
    area : 73.8208;
    cell_leakage_power : 4.25416;
    leakage_power () {
      when : "!a&!b&!ci&!SLEEP";
      value : 0.0347132;
    }
    leakage_power () {
      when : "!a&!b&!ci&SLEEP";
      value : 0.056326;
    }
    leakage_power () {
      when : "!a&!b&ci&!SLEEP";
      value : 8.01632;
    }
    leakage_power () {
      when : "!a&!b&ci&SLEEP";
      value : 0.071149;
    }
    leakage_power () {
      when : "!a&b&!ci&!SLEEP";
      value : 8.00905;
    }
    leakage_power () {
      when : "!a&b&!ci&SLEEP";
      value : 0.0572953;
    }
    leakage_power () {
      when : "!a&b&ci&!SLEEP";
      value : 8.02343;
    }
    leakage_power () {
      when : "!a&b&ci&SLEEP";
      value : 0.0721184;
    }
    leakage_power () {
      when : "a&!b&!ci&!SLEEP";
      value : 17.6564;
    }
    leakage_power () {
      when : "a&!b&!ci&SLEEP";
      value : 0.0711071;
    }
    leakage_power () {
      when : "a&!b&ci&!SLEEP";
      value : 17.6707;
    }
    leakage_power () {
      when : "a&!b&ci&SLEEP";
      value : 0.0851383;
    }
    leakage_power () {
      when : "a&b&!ci&!SLEEP";
      value : 0.0526285;
    }
    leakage_power () {
      when : "a&b&!ci&SLEEP";
      value : 0.0709892;
    }
    leakage_power () {
      when : "a&b&ci&!SLEEP";
      value : 8.03423;
    }
    leakage_power () {
      when : "a&b&ci&SLEEP";
      value : 0.0850206;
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
      capacitance : 0.0118743;
      rise_capacitance : 0.0143147;
      fall_capacitance : 0.00943395;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("b") {
      direction : input;
      capacitance : 0.00477169;
      rise_capacitance : 0.0047912;
      fall_capacitance : 0.00475218;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("ci") {
      direction : input;
      capacitance : 0.011315;
      rise_capacitance : 0.0113417;
      fall_capacitance : 0.0112882;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0107992;
      rise_capacitance : 0.0108005;
      fall_capacitance : 0.0107979;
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
          values ("1.20472, 1.51533, 3.15052", \
            "1.25338, 1.57874, 3.21752", \
            "1.48502, 1.76175, 3.34906");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.349922, 0.697813, 2.59176", \
            "0.349885, 0.697848, 2.59182", \
            "0.350756, 0.696845, 2.59097");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("1.05378, 1.23349, 2.25841", \
            "1.1014, 1.29279, 2.31898", \
            "1.33299, 1.48971, 2.47137");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.283811, 0.448441, 1.46661", \
            "0.284134, 0.448638, 1.46663", \
            "0.283161, 0.454016, 1.48411");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("1.17464, 1.4658, 2.93321", \
            "1.23425, 1.5254, 2.99198", \
            "1.49056, 1.78171, 3.2484");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.349352, 0.695152, 2.5946", \
            "0.349295, 0.695077, 2.59462", \
            "0.349232, 0.694963, 2.59462");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("1.01627, 1.18319, 1.94361", \
            "1.07452, 1.24167, 1.99988", \
            "1.32964, 1.49739, 2.25022");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.278955, 0.434923, 1.52782", \
            "0.278816, 0.434826, 1.52779", \
            "0.27809, 0.434052, 1.52787");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.335192, 0.607139, 2.06782", \
            "0.389013, 0.663481, 2.12688", \
            "0.633873, 0.912531, 2.37995");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.342731, 0.668548, 2.58893", \
            "0.342106, 0.667394, 2.58875", \
            "0.373511, 0.67619, 2.58893");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.261324, 0.338647, 1.08949", \
            "0.312825, 0.390982, 1.14634", \
            "0.566686, 0.649573, 1.38749");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.150584, 0.316204, 1.4707", \
            "0.151624, 0.319486, 1.47361", \
            "0.219118, 0.362065, 1.47474");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0588713, 0.0714703, 0.129946", \
            "0.05853, 0.0711332, 0.129535", \
            "0.058173, 0.0707229, 0.12434");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0471529, 0.0509066, 0.0627983", \
            "0.0467624, 0.0505287, 0.0625287", \
            "0.0464267, 0.0502835, 0.0621443");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0503163, 0.0587914, 0.108717", \
            "0.0501354, 0.0586083, 0.108275", \
            "0.0500139, 0.0584809, 0.106241");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0388437, 0.0386165, 0.0382042", \
            "0.0386229, 0.0383976, 0.038021", \
            "0.038472, 0.0382503, 0.0380258");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0220471, 0.0306286, 0.0828261", \
            "0.0216947, 0.030434, 0.0826137", \
            "0.0213909, 0.0302273, 0.0816226");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0125694, 0.0125173, 0.0124085", \
            "0.0122993, 0.0123239, 0.0122703", \
            "0.0120071, 0.0121541, 0.0124307");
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
          values ("0.771396, 0.895605, 1.62154", \
            "0.824564, 0.948807, 1.67476", \
            "1.09591, 1.21968, 1.94496");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.129042, 0.315639, 1.376", \
            "0.129051, 0.31549, 1.37649", \
            "0.128564, 0.323209, 1.35875");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("1.12655, 1.21157, 1.61331", \
            "1.18005, 1.26532, 1.66763", \
            "1.42369, 1.50879, 1.91144");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.107485, 0.207664, 0.780782", \
            "0.10714, 0.207653, 0.780599", \
            "0.10751, 0.207712, 0.781423");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("1.11675, 1.23196, 1.95013", \
            "1.17258, 1.28768, 2.00587", \
            "1.33398, 1.44884, 2.16639");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.129177, 0.303376, 1.29439", \
            "0.129226, 0.303397, 1.2944", \
            "0.129291, 0.303572, 1.29443");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("1.27759, 1.36294, 1.77934", \
            "1.3369, 1.42235, 1.83887", \
            "1.59263, 1.67826, 2.09603");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.111595, 0.209437, 0.779544", \
            "0.111955, 0.209416, 0.779523", \
            "0.112013, 0.209452, 0.77946");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.341087, 0.450593, 1.15424", \
            "0.375756, 0.485252, 1.18935", \
            "0.619325, 0.728044, 1.43256");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.108467, 0.272254, 1.27806", \
            "0.108384, 0.27242, 1.27822", \
            "0.112007, 0.273757, 1.27869");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.383205, 0.468216, 0.906925", \
            "0.433866, 0.519023, 0.958412", \
            "0.697529, 0.786237, 1.22657");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.107129, 0.201281, 0.767767", \
            "0.10719, 0.201151, 0.767638", \
            "0.110138, 0.202462, 0.767565");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0378196, 0.0463978, 0.0996268", \
            "0.0374684, 0.0460371, 0.0993095", \
            "0.0370944, 0.0457057, 0.0993357");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0680898, 0.0760578, 0.124558", \
            "0.0676711, 0.0756548, 0.123974", \
            "0.0673634, 0.0754418, 0.121965");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0383519, 0.0472915, 0.100956", \
            "0.0380957, 0.0470316, 0.100735", \
            "0.0378509, 0.046768, 0.100569");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.062212, 0.0702054, 0.11811", \
            "0.0620989, 0.0700898, 0.117741", \
            "0.0620902, 0.0700805, 0.115784");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0114597, 0.020595, 0.0744601", \
            "0.0111126, 0.0203262, 0.0742839", \
            "0.0105977, 0.0198679, 0.0742154");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0351241, 0.0434789, 0.0950872", \
            "0.0348751, 0.0433542, 0.0949766", \
            "0.0346984, 0.0433233, 0.0939453");
        }
      }
    }
  }
  cell ("itsy_fa_slice_odd") {
    area : 73.8208;
    cell_leakage_power : 4.25416;
    leakage_power () {
      when : "!a&!b&!ci&!SLEEP";
      value : 0.0347132;
    }
    leakage_power () {
      when : "!a&!b&!ci&SLEEP";
      value : 0.056326;
    }
    leakage_power () {
      when : "!a&!b&ci&!SLEEP";
      value : 8.01632;
    }
    leakage_power () {
      when : "!a&!b&ci&SLEEP";
      value : 0.071149;
    }
    leakage_power () {
      when : "!a&b&!ci&!SLEEP";
      value : 8.00905;
    }
    leakage_power () {
      when : "!a&b&!ci&SLEEP";
      value : 0.0572953;
    }
    leakage_power () {
      when : "!a&b&ci&!SLEEP";
      value : 8.02343;
    }
    leakage_power () {
      when : "!a&b&ci&SLEEP";
      value : 0.0721184;
    }
    leakage_power () {
      when : "a&!b&!ci&!SLEEP";
      value : 17.6564;
    }
    leakage_power () {
      when : "a&!b&!ci&SLEEP";
      value : 0.0711071;
    }
    leakage_power () {
      when : "a&!b&ci&!SLEEP";
      value : 17.6707;
    }
    leakage_power () {
      when : "a&!b&ci&SLEEP";
      value : 0.0851383;
    }
    leakage_power () {
      when : "a&b&!ci&!SLEEP";
      value : 0.0526285;
    }
    leakage_power () {
      when : "a&b&!ci&SLEEP";
      value : 0.0709892;
    }
    leakage_power () {
      when : "a&b&ci&!SLEEP";
      value : 8.03423;
    }
    leakage_power () {
      when : "a&b&ci&SLEEP";
      value : 0.0850206;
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
      capacitance : 0.0118743;
      rise_capacitance : 0.0143147;
      fall_capacitance : 0.00943395;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("b") {
      direction : input;
      capacitance : 0.00477169;
      rise_capacitance : 0.0047912;
      fall_capacitance : 0.00475218;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("ci") {
      direction : input;
      capacitance : 0.011315;
      rise_capacitance : 0.0113417;
      fall_capacitance : 0.0112882;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0107992;
      rise_capacitance : 0.0108005;
      fall_capacitance : 0.0107979;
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
          values ("1.20472, 1.51533, 3.15052", \
            "1.25338, 1.57874, 3.21752", \
            "1.48502, 1.76175, 3.34906");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.349922, 0.697813, 2.59176", \
            "0.349885, 0.697848, 2.59182", \
            "0.350756, 0.696845, 2.59097");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("1.05378, 1.23349, 2.25841", \
            "1.1014, 1.29279, 2.31898", \
            "1.33299, 1.48971, 2.47137");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.283811, 0.448441, 1.46661", \
            "0.284134, 0.448638, 1.46663", \
            "0.283161, 0.454016, 1.48411");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("1.17464, 1.4658, 2.93321", \
            "1.23425, 1.5254, 2.99198", \
            "1.49056, 1.78171, 3.2484");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.349352, 0.695152, 2.5946", \
            "0.349295, 0.695077, 2.59462", \
            "0.349232, 0.694963, 2.59462");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("1.01627, 1.18319, 1.94361", \
            "1.07452, 1.24167, 1.99988", \
            "1.32964, 1.49739, 2.25022");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.278955, 0.434923, 1.52782", \
            "0.278816, 0.434826, 1.52779", \
            "0.27809, 0.434052, 1.52787");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.335192, 0.607139, 2.06782", \
            "0.389013, 0.663481, 2.12688", \
            "0.633873, 0.912531, 2.37995");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.342731, 0.668548, 2.58893", \
            "0.342106, 0.667394, 2.58875", \
            "0.373511, 0.67619, 2.58893");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.261324, 0.338647, 1.08949", \
            "0.312825, 0.390982, 1.14634", \
            "0.566686, 0.649573, 1.38749");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.150584, 0.316204, 1.4707", \
            "0.151624, 0.319486, 1.47361", \
            "0.219118, 0.362065, 1.47474");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0588713, 0.0714703, 0.129946", \
            "0.05853, 0.0711332, 0.129535", \
            "0.058173, 0.0707229, 0.12434");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0471529, 0.0509066, 0.0627983", \
            "0.0467624, 0.0505287, 0.0625287", \
            "0.0464267, 0.0502835, 0.0621443");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0503163, 0.0587914, 0.108717", \
            "0.0501354, 0.0586083, 0.108275", \
            "0.0500139, 0.0584809, 0.106241");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0388437, 0.0386165, 0.0382042", \
            "0.0386229, 0.0383976, 0.038021", \
            "0.038472, 0.0382503, 0.0380258");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0220471, 0.0306286, 0.0828261", \
            "0.0216947, 0.030434, 0.0826137", \
            "0.0213909, 0.0302273, 0.0816226");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0125694, 0.0125173, 0.0124085", \
            "0.0122993, 0.0123239, 0.0122703", \
            "0.0120071, 0.0121541, 0.0124307");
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
          values ("0.771396, 0.895605, 1.62154", \
            "0.824564, 0.948807, 1.67476", \
            "1.09591, 1.21968, 1.94496");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.129042, 0.315639, 1.376", \
            "0.129051, 0.31549, 1.37649", \
            "0.128564, 0.323209, 1.35875");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("1.12655, 1.21157, 1.61331", \
            "1.18005, 1.26532, 1.66763", \
            "1.42369, 1.50879, 1.91144");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.107485, 0.207664, 0.780782", \
            "0.10714, 0.207653, 0.780599", \
            "0.10751, 0.207712, 0.781423");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("1.11675, 1.23196, 1.95013", \
            "1.17258, 1.28768, 2.00587", \
            "1.33398, 1.44884, 2.16639");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.129177, 0.303376, 1.29439", \
            "0.129226, 0.303397, 1.2944", \
            "0.129291, 0.303572, 1.29443");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("1.27759, 1.36294, 1.77934", \
            "1.3369, 1.42235, 1.83887", \
            "1.59263, 1.67826, 2.09603");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.111595, 0.209437, 0.779544", \
            "0.111955, 0.209416, 0.779523", \
            "0.112013, 0.209452, 0.77946");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.341087, 0.450593, 1.15424", \
            "0.375756, 0.485252, 1.18935", \
            "0.619325, 0.728044, 1.43256");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.108467, 0.272254, 1.27806", \
            "0.108384, 0.27242, 1.27822", \
            "0.112007, 0.273757, 1.27869");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.383205, 0.468216, 0.906925", \
            "0.433866, 0.519023, 0.958412", \
            "0.697529, 0.786237, 1.22657");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.107129, 0.201281, 0.767767", \
            "0.10719, 0.201151, 0.767638", \
            "0.110138, 0.202462, 0.767565");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0378196, 0.0463978, 0.0996268", \
            "0.0374684, 0.0460371, 0.0993095", \
            "0.0370944, 0.0457057, 0.0993357");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0680898, 0.0760578, 0.124558", \
            "0.0676711, 0.0756548, 0.123974", \
            "0.0673634, 0.0754418, 0.121965");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0383519, 0.0472915, 0.100956", \
            "0.0380957, 0.0470316, 0.100735", \
            "0.0378509, 0.046768, 0.100569");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.062212, 0.0702054, 0.11811", \
            "0.0620989, 0.0700898, 0.117741", \
            "0.0620902, 0.0700805, 0.115784");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0114597, 0.020595, 0.0744601", \
            "0.0111126, 0.0203262, 0.0742839", \
            "0.0105977, 0.0198679, 0.0742154");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0351241, 0.0434789, 0.0950872", \
            "0.0348751, 0.0433542, 0.0949766", \
            "0.0346984, 0.0433233, 0.0939453");
        }
      }
    }
  }
}
