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
    area : 73.8208;
    cell_leakage_power : 2.62992;
    leakage_power () {
      when : "!a&!b&!ci&!SLEEP";
      value : 0.00914648;
    }
    leakage_power () {
      when : "!a&!b&!ci&SLEEP";
      value : 0.00554731;
    }
    leakage_power () {
      when : "!a&!b&ci&!SLEEP";
      value : 5.60435;
    }
    leakage_power () {
      when : "!a&!b&ci&SLEEP";
      value : 0.0144428;
    }
    leakage_power () {
      when : "!a&b&!ci&!SLEEP";
      value : 5.60107;
    }
    leakage_power () {
      when : "!a&b&!ci&SLEEP";
      value : 0.01109;
    }
    leakage_power () {
      when : "!a&b&ci&!SLEEP";
      value : 5.6016;
    }
    leakage_power () {
      when : "!a&b&ci&SLEEP";
      value : 0.0199855;
    }
    leakage_power () {
      when : "a&!b&!ci&!SLEEP";
      value : 9.73499;
    }
    leakage_power () {
      when : "a&!b&!ci&SLEEP";
      value : 0.0225825;
    }
    leakage_power () {
      when : "a&!b&ci&!SLEEP";
      value : 9.73552;
    }
    leakage_power () {
      when : "a&!b&ci&SLEEP";
      value : 0.0312377;
    }
    leakage_power () {
      when : "a&b&!ci&!SLEEP";
      value : 0.0138385;
    }
    leakage_power () {
      when : "a&b&!ci&SLEEP";
      value : 0.0278037;
    }
    leakage_power () {
      when : "a&b&ci&!SLEEP";
      value : 5.60904;
    }
    leakage_power () {
      when : "a&b&ci&SLEEP";
      value : 0.0364586;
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
      capacitance : 0.0120355;
      rise_capacitance : 0.0145062;
      fall_capacitance : 0.00956485;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("b") {
      direction : input;
      capacitance : 0.00484389;
      rise_capacitance : 0.00486394;
      fall_capacitance : 0.00482384;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("ci") {
      direction : input;
      capacitance : 0.0113193;
      rise_capacitance : 0.011343;
      fall_capacitance : 0.0112956;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0109304;
      rise_capacitance : 0.0109309;
      fall_capacitance : 0.01093;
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
          values ("0.77629, 0.977951, 2.11486", \
            "0.816965, 1.0243, 2.15778", \
            "1.04628, 1.22574, 2.24031");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.247403, 0.500223, 1.84046", \
            "0.247584, 0.500343, 1.84041", \
            "0.228644, 0.474844, 1.83694");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.665889, 0.765292, 1.37019", \
            "0.705862, 0.808921, 1.41176", \
            "0.935535, 1.03248, 1.52238");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.183739, 0.285446, 0.873045", \
            "0.183785, 0.285787, 0.873936", \
            "0.17548, 0.277333, 0.890124");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.753143, 0.957487, 1.98129", \
            "0.806603, 1.0109, 2.03457", \
            "1.0473, 1.25146, 2.27495");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.246602, 0.4966, 1.84226", \
            "0.246574, 0.496561, 1.84227", \
            "0.246409, 0.496369, 1.84225");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.642975, 0.748427, 1.19681", \
            "0.695603, 0.801254, 1.24974", \
            "0.93595, 1.04186, 1.48981");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.179856, 0.272868, 0.876641", \
            "0.179788, 0.272748, 0.876628", \
            "0.178805, 0.271792, 0.876733");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.229809, 0.417684, 1.43233", \
            "0.278025, 0.467765, 1.48549", \
            "0.499043, 0.705917, 1.72501");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.238954, 0.470026, 1.83549", \
            "0.238627, 0.469476, 1.83537", \
            "0.298248, 0.494222, 1.83482");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.164549, 0.213844, 0.60502", \
            "0.21616, 0.266233, 0.648973", \
            "0.42647, 0.48112, 0.85251");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0848101, 0.178058, 0.820335", \
            "0.0897641, 0.180022, 0.82231", \
            "0.174056, 0.260955, 0.842678");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0737069, 0.0894686, 0.16466", \
            "0.0731399, 0.0889099, 0.163794", \
            "0.0688931, 0.0796868, 0.145304");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0589064, 0.0635731, 0.0805912", \
            "0.058302, 0.0630198, 0.0797771", \
            "0.0598919, 0.0648543, 0.0847738");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0632603, 0.0738859, 0.138891", \
            "0.0630073, 0.0736326, 0.138624", \
            "0.0631986, 0.0737913, 0.138661");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0488101, 0.0484924, 0.0479526", \
            "0.0485039, 0.0481878, 0.0476674", \
            "0.0486567, 0.0483766, 0.0478371");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0273414, 0.0382527, 0.10543", \
            "0.026743, 0.0378735, 0.105281", \
            "0.0266671, 0.0378947, 0.105433");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.015367, 0.0153256, 0.0151937", \
            "0.0150189, 0.0150969, 0.0150541", \
            "0.0151327, 0.0152839, 0.0154855");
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
          values ("0.463888, 0.552187, 1.0671", \
            "0.511359, 0.599612, 1.11434", \
            "0.84403, 0.927335, 1.43921");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0920374, 0.226793, 0.994099", \
            "0.0921972, 0.227942, 0.992343", \
            "0.0882735, 0.216234, 0.9377");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.705803, 0.757627, 1.00409", \
            "0.756769, 0.808686, 1.05582", \
            "0.965233, 1.01665, 1.26299");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0690175, 0.130611, 0.477797", \
            "0.0691895, 0.130547, 0.477795", \
            "0.0693804, 0.130677, 0.477775");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.70995, 0.792408, 1.30382", \
            "0.749468, 0.831821, 1.3432", \
            "0.814466, 0.897208, 1.40835");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0922982, 0.219415, 0.936346", \
            "0.0923327, 0.219453, 0.936348", \
            "0.0923539, 0.220331, 0.936617");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.833899, 0.887169, 1.1433", \
            "0.887189, 0.940525, 1.19686", \
            "1.12706, 1.18053, 1.43777");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0712227, 0.13182, 0.480486", \
            "0.0715513, 0.131728, 0.480488", \
            "0.0715159, 0.13172, 0.480399");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.200802, 0.278459, 0.775898", \
            "0.23791, 0.315294, 0.813288", \
            "0.367673, 0.44351, 0.94123");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0755114, 0.194464, 0.923467", \
            "0.0757602, 0.194861, 0.92375", \
            "0.0838178, 0.19626, 0.924186");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.236967, 0.290531, 0.56213", \
            "0.286064, 0.339867, 0.611605", \
            "0.49732, 0.55636, 0.831151");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.065801, 0.125118, 0.470094", \
            "0.0675206, 0.12496, 0.469946", \
            "0.0746223, 0.130602, 0.47196");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0470718, 0.057856, 0.125123", \
            "0.0465445, 0.0573445, 0.124724", \
            "0.0493374, 0.0604054, 0.128007");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0854531, 0.0954343, 0.158726", \
            "0.0847878, 0.0948068, 0.158178", \
            "0.0851138, 0.0952988, 0.158749");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.047929, 0.0592288, 0.12715", \
            "0.0475532, 0.0588497, 0.126806", \
            "0.0476328, 0.0589377, 0.126857");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.078153, 0.0880462, 0.150292", \
            "0.0780196, 0.0879157, 0.150155", \
            "0.0782869, 0.0881432, 0.150281");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0137647, 0.0253718, 0.0935785", \
            "0.0132966, 0.0250134, 0.0933882", \
            "0.0131755, 0.0248313, 0.0935387");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0437203, 0.0543596, 0.121026", \
            "0.0432969, 0.0541048, 0.121024", \
            "0.0432457, 0.0542482, 0.121216");
        }
      }
    }
  }
  cell ("itsy_fa_slice_odd") {
    area : 73.8208;
    cell_leakage_power : 2.62992;
    leakage_power () {
      when : "!a&!b&!ci&!SLEEP";
      value : 0.00914648;
    }
    leakage_power () {
      when : "!a&!b&!ci&SLEEP";
      value : 0.00554731;
    }
    leakage_power () {
      when : "!a&!b&ci&!SLEEP";
      value : 5.60435;
    }
    leakage_power () {
      when : "!a&!b&ci&SLEEP";
      value : 0.0144428;
    }
    leakage_power () {
      when : "!a&b&!ci&!SLEEP";
      value : 5.60107;
    }
    leakage_power () {
      when : "!a&b&!ci&SLEEP";
      value : 0.01109;
    }
    leakage_power () {
      when : "!a&b&ci&!SLEEP";
      value : 5.6016;
    }
    leakage_power () {
      when : "!a&b&ci&SLEEP";
      value : 0.0199855;
    }
    leakage_power () {
      when : "a&!b&!ci&!SLEEP";
      value : 9.73499;
    }
    leakage_power () {
      when : "a&!b&!ci&SLEEP";
      value : 0.0225825;
    }
    leakage_power () {
      when : "a&!b&ci&!SLEEP";
      value : 9.73552;
    }
    leakage_power () {
      when : "a&!b&ci&SLEEP";
      value : 0.0312377;
    }
    leakage_power () {
      when : "a&b&!ci&!SLEEP";
      value : 0.0138385;
    }
    leakage_power () {
      when : "a&b&!ci&SLEEP";
      value : 0.0278037;
    }
    leakage_power () {
      when : "a&b&ci&!SLEEP";
      value : 5.60904;
    }
    leakage_power () {
      when : "a&b&ci&SLEEP";
      value : 0.0364586;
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
      capacitance : 0.0120355;
      rise_capacitance : 0.0145062;
      fall_capacitance : 0.00956485;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("b") {
      direction : input;
      capacitance : 0.00484389;
      rise_capacitance : 0.00486394;
      fall_capacitance : 0.00482384;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("ci") {
      direction : input;
      capacitance : 0.0113193;
      rise_capacitance : 0.011343;
      fall_capacitance : 0.0112956;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0109304;
      rise_capacitance : 0.0109309;
      fall_capacitance : 0.01093;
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
          values ("0.77629, 0.977951, 2.11486", \
            "0.816965, 1.0243, 2.15778", \
            "1.04628, 1.22574, 2.24031");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.247403, 0.500223, 1.84046", \
            "0.247584, 0.500343, 1.84041", \
            "0.228644, 0.474844, 1.83694");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.665889, 0.765292, 1.37019", \
            "0.705862, 0.808921, 1.41176", \
            "0.935535, 1.03248, 1.52238");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.183739, 0.285446, 0.873045", \
            "0.183785, 0.285787, 0.873936", \
            "0.17548, 0.277333, 0.890124");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.753143, 0.957487, 1.98129", \
            "0.806603, 1.0109, 2.03457", \
            "1.0473, 1.25146, 2.27495");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.246602, 0.4966, 1.84226", \
            "0.246574, 0.496561, 1.84227", \
            "0.246409, 0.496369, 1.84225");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.642975, 0.748427, 1.19681", \
            "0.695603, 0.801254, 1.24974", \
            "0.93595, 1.04186, 1.48981");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.179856, 0.272868, 0.876641", \
            "0.179788, 0.272748, 0.876628", \
            "0.178805, 0.271792, 0.876733");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.229809, 0.417684, 1.43233", \
            "0.278025, 0.467765, 1.48549", \
            "0.499043, 0.705917, 1.72501");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.238954, 0.470026, 1.83549", \
            "0.238627, 0.469476, 1.83537", \
            "0.298248, 0.494222, 1.83482");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.164549, 0.213844, 0.60502", \
            "0.21616, 0.266233, 0.648973", \
            "0.42647, 0.48112, 0.85251");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0848101, 0.178058, 0.820335", \
            "0.0897641, 0.180022, 0.82231", \
            "0.174056, 0.260955, 0.842678");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0737069, 0.0894686, 0.16466", \
            "0.0731399, 0.0889099, 0.163794", \
            "0.0688931, 0.0796868, 0.145304");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0589064, 0.0635731, 0.0805912", \
            "0.058302, 0.0630198, 0.0797771", \
            "0.0598919, 0.0648543, 0.0847738");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0632603, 0.0738859, 0.138891", \
            "0.0630073, 0.0736326, 0.138624", \
            "0.0631986, 0.0737913, 0.138661");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0488101, 0.0484924, 0.0479526", \
            "0.0485039, 0.0481878, 0.0476674", \
            "0.0486567, 0.0483766, 0.0478371");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0273414, 0.0382527, 0.10543", \
            "0.026743, 0.0378735, 0.105281", \
            "0.0266671, 0.0378947, 0.105433");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.015367, 0.0153256, 0.0151937", \
            "0.0150189, 0.0150969, 0.0150541", \
            "0.0151327, 0.0152839, 0.0154855");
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
          values ("0.463888, 0.552187, 1.0671", \
            "0.511359, 0.599612, 1.11434", \
            "0.84403, 0.927335, 1.43921");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0920374, 0.226793, 0.994099", \
            "0.0921972, 0.227942, 0.992343", \
            "0.0882735, 0.216234, 0.9377");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.705803, 0.757627, 1.00409", \
            "0.756769, 0.808686, 1.05582", \
            "0.965233, 1.01665, 1.26299");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0690175, 0.130611, 0.477797", \
            "0.0691895, 0.130547, 0.477795", \
            "0.0693804, 0.130677, 0.477775");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.70995, 0.792408, 1.30382", \
            "0.749468, 0.831821, 1.3432", \
            "0.814466, 0.897208, 1.40835");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0922982, 0.219415, 0.936346", \
            "0.0923327, 0.219453, 0.936348", \
            "0.0923539, 0.220331, 0.936617");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.833899, 0.887169, 1.1433", \
            "0.887189, 0.940525, 1.19686", \
            "1.12706, 1.18053, 1.43777");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0712227, 0.13182, 0.480486", \
            "0.0715513, 0.131728, 0.480488", \
            "0.0715159, 0.13172, 0.480399");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.200802, 0.278459, 0.775898", \
            "0.23791, 0.315294, 0.813288", \
            "0.367673, 0.44351, 0.94123");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0755114, 0.194464, 0.923467", \
            "0.0757602, 0.194861, 0.92375", \
            "0.0838178, 0.19626, 0.924186");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.236967, 0.290531, 0.56213", \
            "0.286064, 0.339867, 0.611605", \
            "0.49732, 0.55636, 0.831151");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.065801, 0.125118, 0.470094", \
            "0.0675206, 0.12496, 0.469946", \
            "0.0746223, 0.130602, 0.47196");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0470718, 0.057856, 0.125123", \
            "0.0465445, 0.0573445, 0.124724", \
            "0.0493374, 0.0604054, 0.128007");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0854531, 0.0954343, 0.158726", \
            "0.0847878, 0.0948068, 0.158178", \
            "0.0851138, 0.0952988, 0.158749");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.047929, 0.0592288, 0.12715", \
            "0.0475532, 0.0588497, 0.126806", \
            "0.0476328, 0.0589377, 0.126857");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.078153, 0.0880462, 0.150292", \
            "0.0780196, 0.0879157, 0.150155", \
            "0.0782869, 0.0881432, 0.150281");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0137647, 0.0253718, 0.0935785", \
            "0.0132966, 0.0250134, 0.0933882", \
            "0.0131755, 0.0248313, 0.0935387");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0437203, 0.0543596, 0.121026", \
            "0.0432969, 0.0541048, 0.121024", \
            "0.0432457, 0.0542482, 0.121216");
        }
      }
    }
  }
}
