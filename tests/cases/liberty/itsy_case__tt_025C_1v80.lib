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
*/
library ("itsy_case__tt_025C_1v80") {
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
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : "tt_025C_1v80";
  lu_table_template ("delay_7x7_1") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
  }
  power_lut_template ("power_7x7_1") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    cell_leakage_power : 0.00148989;
    leakage_power () {
      when : "!A&!B";
      value : 6.20379e-05;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.00022497;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.000216864;
    }
    leakage_power () {
      when : "A&B";
      value : 0.00545567;
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : primary_power;
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : primary_ground;
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      voltage_name : "VPB";
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin ("VNB") {
      voltage_name : "VNB";
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin ("A") {
      direction : input;
      capacitance : 0.00174361;
      rise_capacitance : 0.00173008;
      fall_capacitance : 0.00175713;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      related_bias_pin : "VPB VNB";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00191895;
      rise_capacitance : 0.00193902;
      fall_capacitance : 0.00189889;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      related_bias_pin : "VPB VNB";
    }
    pin ("Y") {
      direction : output;
      /* max_capacitance at input slew 1.5 ns, limited by the output transition reaching max_transition */
      function : "!(A&B)";
      max_capacitance : 0.138426;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      related_bias_pin : "VPB VNB";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_7x7_1") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
          values ("0.0197253, 0.0268032, 0.043861, 0.086338, 0.196429, 0.485432, 1.24601", \
            "0.0250881, 0.0318741, 0.0489794, 0.091904, 0.202354, 0.491539, 1.2522", \
            "0.0377625, 0.0453706, 0.061998, 0.105004, 0.215886, 0.505386, 1.2662", \
            "0.0584186, 0.0705198, 0.0931281, 0.13642, 0.247425, 0.537338, 1.29843", \
            "0.0920923, 0.111505, 0.147911, 0.208953, 0.321407, 0.61133, 1.37276", \
            "0.149628, 0.179718, 0.237289, 0.335165, 0.491209, 0.783308, 1.54457", \
            "0.256312, 0.300445, 0.387708, 0.542438, 0.792331, 1.18091, 1.94256");
        }
        rise_transition ("delay_7x7_1") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
          values ("0.0139871, 0.0225447, 0.0451191, 0.104508, 0.260863, 0.672557, 1.7565", \
            "0.0140199, 0.0225724, 0.0451212, 0.104507, 0.260878, 0.672557, 1.7565", \
            "0.0194148, 0.0254096, 0.0453316, 0.104506, 0.260914, 0.672558, 1.7565", \
            "0.0317535, 0.0395594, 0.0552705, 0.10592, 0.260958, 0.672559, 1.7565", \
            "0.0545613, 0.0666311, 0.0889579, 0.13017, 0.263935, 0.672558, 1.7565", \
            "0.0884464, 0.108556, 0.145158, 0.205669, 0.316257, 0.676602, 1.7565", \
            "0.148385, 0.178378, 0.237604, 0.337147, 0.49203, 0.784373, 1.75971");
        }
        cell_fall ("delay_7x7_1") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
          values ("0.0159467, 0.0208393, 0.0328551, 0.0634391, 0.143315, 0.353342, 0.906236", \
            "0.0199154, 0.0248295, 0.0370515, 0.0678724, 0.147882, 0.357969, 0.910885", \
            "0.0262349, 0.0333842, 0.0471702, 0.0781494, 0.158348, 0.368538, 0.921498", \
            "0.0329022, 0.0438944, 0.0650759, 0.102497, 0.18271, 0.393003, 0.946025", \
            "0.0359143, 0.0530227, 0.0858444, 0.143478, 0.239843, 0.449778, 1.00273", \
            "0.0244963, 0.0508401, 0.10179, 0.191126, 0.338935, 0.581948, 1.13384", \
            "-0.0273517, 0.0123516, 0.0899662, 0.227877, 0.457197, 0.827066, 1.43904");
        }
        fall_transition ("delay_7x7_1") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
          values ("0.0104832, 0.0162637, 0.0316488, 0.0721627, 0.178788, 0.459609, 1.1988", \
            "0.0111998, 0.0164243, 0.0316727, 0.0721681, 0.178791, 0.459612, 1.1988", \
            "0.0167188, 0.0221199, 0.0339901, 0.0721734, 0.178791, 0.459622, 1.1988", \
            "0.0264097, 0.0336426, 0.0483909, 0.0796847, 0.178973, 0.459634, 1.1988", \
            "0.0442728, 0.0554806, 0.0769263, 0.11548, 0.196524, 0.459634, 1.1988", \
            "0.0759721, 0.0935605, 0.125577, 0.181311, 0.278431, 0.494548, 1.1988", \
            "0.134284, 0.160299, 0.209939, 0.29561, 0.437029, 0.681194, 1.26203");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_7x7_1") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
          values ("0.0282943, 0.0347989, 0.0512275, 0.0933946, 0.203406, 0.492412, 1.25301", \
            "0.0336156, 0.0401751, 0.0567674, 0.099152, 0.209323, 0.49841, 1.25904", \
            "0.0472432, 0.053679, 0.0702191, 0.11273, 0.223109, 0.51234, 1.27304", \
            "0.0742613, 0.0833757, 0.102393, 0.144682, 0.25514, 0.544549, 1.30537", \
            "0.117353, 0.132199, 0.162744, 0.218788, 0.329701, 0.61902, 1.37995", \
            "0.191375, 0.214352, 0.26247, 0.351356, 0.500986, 0.791606, 1.55221", \
            "0.319382, 0.353711, 0.427987, 0.569186, 0.808415, 1.19028, 1.95081");
        }
        rise_transition ("delay_7x7_1") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
          values ("0.0205993, 0.0292373, 0.0519058, 0.111432, 0.267981, 0.679875, 1.76401", \
            "0.0206479, 0.0292731, 0.0518994, 0.111429, 0.268001, 0.679875, 1.76401", \
            "0.0226622, 0.0302473, 0.0519082, 0.111428, 0.268039, 0.679876, 1.76401", \
            "0.0347797, 0.0421773, 0.0590275, 0.112236, 0.26807, 0.679876, 1.76401", \
            "0.0602895, 0.070815, 0.0913415, 0.13372, 0.270462, 0.679876, 1.76402", \
            "0.0972257, 0.114437, 0.148751, 0.208037, 0.320133, 0.683491, 1.76401", \
            "0.156592, 0.18604, 0.243447, 0.340632, 0.494474, 0.788824, 1.76699");
        }
        cell_fall ("delay_7x7_1") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
          values ("0.0191407, 0.0239269, 0.0357985, 0.0662987, 0.146137, 0.356145, 0.909008", \
            "0.0229583, 0.0278236, 0.0398903, 0.0705721, 0.15051, 0.360561, 0.91344", \
            "0.0294818, 0.0355128, 0.048622, 0.0795666, 0.159699, 0.369847, 0.922765", \
            "0.0379364, 0.046816, 0.0645739, 0.0997817, 0.18048, 0.390894, 0.943929", \
            "0.0440807, 0.0584392, 0.0862624, 0.135837, 0.227933, 0.439319, 0.992751", \
            "0.036407, 0.059905, 0.105142, 0.183369, 0.313031, 0.548846, 1.10402", \
            "-0.0103135, 0.0269997, 0.0993257, 0.224855, 0.428213, 0.755532, 1.35798");
        }
        fall_transition ("delay_7x7_1") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
          values ("0.0103998, 0.0162607, 0.0316656, 0.0721613, 0.178792, 0.45961, 1.1988", \
            "0.0107379, 0.0163137, 0.0316771, 0.0721655, 0.178789, 0.459612, 1.1988", \
            "0.0144885, 0.0194387, 0.0329621, 0.0721859, 0.178791, 0.459623, 1.1988", \
            "0.0230056, 0.0286538, 0.0420904, 0.0766082, 0.179089, 0.459634, 1.1988", \
            "0.0402065, 0.0484403, 0.0654964, 0.100747, 0.189872, 0.459719, 1.1988", \
            "0.073841, 0.084613, 0.10774, 0.152631, 0.24436, 0.481526, 1.1988", \
            "0.134971, 0.150541, 0.184528, 0.249539, 0.367041, 0.604789, 1.2391");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_7x7_1") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
          values ("0.00598144, 0.00755487, 0.0113128, 0.020652, 0.0448386, 0.108321, 0.275434", \
            "0.00576277, 0.00727425, 0.0110601, 0.0205224, 0.0447821, 0.108327, 0.275459", \
            "0.00565904, 0.00708457, 0.0107863, 0.0202791, 0.0446667, 0.108289, 0.27544", \
            "0.00566219, 0.00701744, 0.0105971, 0.019997, 0.0444285, 0.108156, 0.275399", \
            "0.00584866, 0.0071547, 0.0106301, 0.0198537, 0.0441745, 0.107968, 0.275299", \
            "0.00645261, 0.00767281, 0.0110213, 0.0200531, 0.0441309, 0.107753, 0.275124", \
            "0.00814976, 0.00921758, 0.0123292, 0.0210409, 0.0447223, 0.107905, 0.275041");
        }
        fall_power ("power_7x7_1") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
          values ("-0.00188525, -0.00306441, -0.0064111, -0.0155081, -0.0396246, -0.103198, -0.270622", \
            "-0.00217281, -0.00332506, -0.00658827, -0.0156033, -0.039676, -0.103231, -0.270647", \
            "-0.00238835, -0.00357346, -0.00682194, -0.0157528, -0.0397517, -0.103269, -0.27067", \
            "-0.00247196, -0.00372762, -0.00705088, -0.0159639, -0.0398772, -0.10333, -0.270698", \
            "-0.00236375, -0.00369082, -0.00713244, -0.0161554, -0.0400569, -0.103433, -0.270747", \
            "-0.00180211, -0.00322987, -0.00683739, -0.0160796, -0.0401556, -0.103549, -0.270812", \
            "-0.000122219, -0.00171831, -0.00561997, -0.015258, -0.039762, -0.103466, -0.270827");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("power_7x7_1") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
          values ("0.00842, 0.00979568, 0.0133535, 0.0225928, 0.046758, 0.110253, 0.277391", \
            "0.00821309, 0.00960785, 0.0132091, 0.0225105, 0.0466995, 0.110233, 0.27736", \
            "0.00806678, 0.0094476, 0.01305, 0.0223787, 0.0466448, 0.110196, 0.277359", \
            "0.00801682, 0.0093713, 0.012932, 0.0222375, 0.0465326, 0.110139, 0.277343", \
            "0.00814996, 0.00946118, 0.0129548, 0.0221752, 0.0464166, 0.11007, 0.2773", \
            "0.00866097, 0.009937, 0.0133254, 0.0223888, 0.0464545, 0.110002, 0.277233", \
            "0.010187, 0.0113707, 0.0145961, 0.0233771, 0.0470936, 0.110269, 0.27728");
        }
        fall_power ("power_7x7_1") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
          values ("-0.00177656, -0.00299803, -0.00637916, -0.0154952, -0.0396196, -0.103196, -0.270621", \
            "-0.00203156, -0.00320911, -0.00652151, -0.015574, -0.0396644, -0.103226, -0.270645", \
            "-0.00224445, -0.00343816, -0.00672134, -0.0156974, -0.0397279, -0.10326, -0.270666", \
            "-0.00237292, -0.00361249, -0.00693813, -0.0158824, -0.0398342, -0.103311, -0.27069", \
            "-0.00239642, -0.00368336, -0.00707835, -0.0160811, -0.0399997, -0.103402, -0.270733", \
            "-0.00211316, -0.00347427, -0.00698271, -0.0161204, -0.0401363, -0.103521, -0.270793", \
            "-0.000840454, -0.00236436, -0.00614453, -0.0156113, -0.0399335, -0.103519, -0.270812");
        }
      }
    }
  }
}
