/* Liberty of our own cells, written by itsy_slice.characterize.liberty from ngspice
   measurements (itsy_slice.characterize.nldm). Corner ss: section ss of
   libs.tech/combined/sky130.lib.spice, 1.60 V, 100 C. ngspice: .options gmin=1e-15 trtol=1, .temp 100,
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
    cell_leakage_power : 4.26619;
    leakage_power () {
      when : "!a&!b&!ci&!SLEEP";
      value : 8.01626;
    }
    leakage_power () {
      when : "!a&!b&!ci&SLEEP";
      value : 0.071685;
    }
    leakage_power () {
      when : "!a&!b&ci&!SLEEP";
      value : 17.6612;
    }
    leakage_power () {
      when : "!a&!b&ci&SLEEP";
      value : 0.0860285;
    }
    leakage_power () {
      when : "!a&b&!ci&!SLEEP";
      value : 0.0456235;
    }
    leakage_power () {
      when : "!a&b&!ci&SLEEP";
      value : 0.072649;
    }
    leakage_power () {
      when : "!a&b&ci&!SLEEP";
      value : 0.0598245;
    }
    leakage_power () {
      when : "!a&b&ci&SLEEP";
      value : 0.0869925;
    }
    leakage_power () {
      when : "a&!b&!ci&!SLEEP";
      value : 8.02873;
    }
    leakage_power () {
      when : "a&!b&!ci&SLEEP";
      value : 0.0865014;
    }
    leakage_power () {
      when : "a&!b&ci&!SLEEP";
      value : 8.04293;
    }
    leakage_power () {
      when : "a&!b&ci&SLEEP";
      value : 0.100053;
    }
    leakage_power () {
      when : "a&b&!ci&!SLEEP";
      value : 8.03469;
    }
    leakage_power () {
      when : "a&b&!ci&SLEEP";
      value : 0.0863857;
    }
    leakage_power () {
      when : "a&b&ci&!SLEEP";
      value : 17.6796;
    }
    leakage_power () {
      when : "a&b&ci&SLEEP";
      value : 0.0999374;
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
      capacitance : 0.0104727;
      rise_capacitance : 0.0119418;
      fall_capacitance : 0.00900352;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("b") {
      direction : input;
      capacitance : 0.00418403;
      rise_capacitance : 0.00420466;
      fall_capacitance : 0.00416339;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("ci") {
      direction : input;
      capacitance : 0.00891374;
      rise_capacitance : 0.00894185;
      fall_capacitance : 0.00888562;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0168448;
      rise_capacitance : 0.0168405;
      fall_capacitance : 0.0168492;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("s") {
      direction : output;
      /* max_capacitance at input slew 0.8 ns, limited by the output transition reaching max_transition */
      function : "(!a&!b&ci&!SLEEP) | (!a&b&!ci&!SLEEP) | (a&!b&!ci&!SLEEP) | (a&b&ci&!SLEEP)";
      max_capacitance : 0.0379417;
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
          values ("1.04999, 1.17817, 1.81319", \
            "1.10454, 1.23304, 1.87094", \
            "1.29226, 1.42036, 2.05113");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.108558, 0.243897, 1.02395", \
            "0.1086, 0.243927, 1.02395", \
            "0.108538, 0.243904, 1.02396");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("1.03418, 1.11637, 1.5208", \
            "1.08548, 1.16772, 1.57459", \
            "1.32595, 1.40815, 1.78615");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.10232, 0.196899, 0.753693", \
            "0.102322, 0.196873, 0.753692", \
            "0.102342, 0.196985, 0.753691");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("1.00985, 1.11193, 1.68149", \
            "1.06553, 1.16767, 1.73735", \
            "1.32115, 1.42328, 1.99298");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.10859, 0.243901, 1.02395", \
            "0.108642, 0.243888, 1.02395", \
            "0.108635, 0.243886, 1.02394");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.995872, 1.07814, 1.45642", \
            "1.0462, 1.12852, 1.507", \
            "1.30668, 1.38896, 1.76781");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.101758, 0.195947, 0.753723", \
            "0.101839, 0.195936, 0.753721", \
            "0.101798, 0.19591, 0.753715");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.395803, 0.494793, 1.06102", \
            "0.446493, 0.545413, 1.11161", \
            "0.709092, 0.808677, 1.37566");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0962713, 0.226269, 1.01386", \
            "0.0968661, 0.225958, 1.01378", \
            "0.10217, 0.226519, 1.01382");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.369824, 0.454761, 0.899446", \
            "0.423481, 0.508769, 0.952979", \
            "0.671473, 0.759064, 1.16024");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0953486, 0.188213, 0.749906", \
            "0.0958276, 0.188686, 0.749769", \
            "0.0965641, 0.183755, 0.750342");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0793492, 0.0926983, 0.155004", \
            "0.0788522, 0.0922084, 0.155004", \
            "0.0783311, 0.0916765, 0.15339");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0676009, 0.0717528, 0.0750455", \
            "0.067099, 0.0712513, 0.0746647", \
            "0.0665492, 0.0706657, 0.0732797");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0727665, 0.0816704, 0.133952", \
            "0.072412, 0.0813239, 0.133598", \
            "0.072033, 0.0809393, 0.133233");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0612385, 0.0611311, 0.0591727", \
            "0.0608573, 0.0607416, 0.0587924", \
            "0.0604425, 0.0603326, 0.0583977");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0272469, 0.0363519, 0.0898922", \
            "0.0269296, 0.0360378, 0.0896159", \
            "0.0265647, 0.0357326, 0.0894831");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0179665, 0.0184254, 0.0187254", \
            "0.0173811, 0.0178113, 0.0181828", \
            "0.0167705, 0.0172032, 0.0176114");
        }
      }
    }
    pin ("co") {
      direction : output;
      /* max_capacitance at input slew 0.8 ns, limited by the output transition reaching max_transition */
      function : "(!a&b&ci&!SLEEP) | (a&!b&ci&!SLEEP) | (a&b&!ci&!SLEEP) | (a&b&ci&!SLEEP)";
      max_capacitance : 0.0357293;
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
          values ("0.885076, 0.982287, 1.54484", \
            "0.935742, 1.03295, 1.59544", \
            "1.17324, 1.27058, 1.83318");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0929453, 0.242321, 1.08825", \
            "0.0920217, 0.24058, 1.09023", \
            "0.100969, 0.246879, 1.08466");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("1.0913, 1.18106, 1.60199", \
            "1.14244, 1.23222, 1.65331", \
            "1.38308, 1.47287, 1.89416");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0950994, 0.190132, 0.752707", \
            "0.095053, 0.190098, 0.752709", \
            "0.0955255, 0.190134, 0.752677");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.900893, 0.998169, 1.56077", \
            "0.947891, 1.04518, 1.60771", \
            "1.15995, 1.25732, 1.81994");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0948061, 0.228646, 1.01437", \
            "0.0949562, 0.228642, 1.01438", \
            "0.0948752, 0.22863, 1.01437");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("1.14149, 1.23071, 1.65197", \
            "1.1973, 1.28649, 1.70787", \
            "1.45274, 1.54203, 1.96368");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0958664, 0.190593, 0.753137", \
            "0.0955165, 0.190625, 0.753137", \
            "0.0958819, 0.19066, 0.753113");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.298987, 0.398434, 0.967065", \
            "0.342412, 0.441726, 1.01104", \
            "0.585245, 0.682908, 1.2501");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.09191, 0.225813, 1.01412", \
            "0.0919235, 0.226101, 1.01428", \
            "0.0951751, 0.22402, 1.01317");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.379518, 0.467179, 0.909147", \
            "0.424172, 0.511605, 0.953995", \
            "0.678667, 0.769549, 1.21523");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0959422, 0.189322, 0.754197", \
            "0.0958613, 0.189075, 0.754226", \
            "0.100332, 0.191787, 0.754507");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0602629, 0.068796, 0.118646", \
            "0.0595294, 0.0680806, 0.117887", \
            "0.0587799, 0.0672454, 0.117255");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0864121, 0.0952343, 0.147254", \
            "0.0861137, 0.0949404, 0.146993", \
            "0.0857969, 0.0946827, 0.146817");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0599064, 0.0686904, 0.120677", \
            "0.0594406, 0.0682291, 0.120231", \
            "0.0588823, 0.0676715, 0.119665");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0862755, 0.0948756, 0.145415", \
            "0.0860275, 0.0946336, 0.145173", \
            "0.0858354, 0.0944309, 0.145007");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0170413, 0.0265763, 0.0809716", \
            "0.0160999, 0.0255867, 0.0800848", \
            "0.0151766, 0.0245471, 0.0789336");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0450653, 0.0540246, 0.107101", \
            "0.0447514, 0.0537204, 0.106852", \
            "0.0444642, 0.0535982, 0.107028");
        }
      }
    }
  }
  cell ("itsy_fa_slice_odd") {
    area : 88.8352;
    cell_leakage_power : 4.26602;
    leakage_power () {
      when : "!a&!b&!ci&!SLEEP";
      value : 8.01606;
    }
    leakage_power () {
      when : "!a&!b&!ci&SLEEP";
      value : 0.0714981;
    }
    leakage_power () {
      when : "!a&!b&ci&!SLEEP";
      value : 17.6611;
    }
    leakage_power () {
      when : "!a&!b&ci&SLEEP";
      value : 0.0858491;
    }
    leakage_power () {
      when : "!a&b&!ci&!SLEEP";
      value : 0.0454267;
    }
    leakage_power () {
      when : "!a&b&!ci&SLEEP";
      value : 0.072462;
    }
    leakage_power () {
      when : "!a&b&ci&!SLEEP";
      value : 0.0596356;
    }
    leakage_power () {
      when : "!a&b&ci&SLEEP";
      value : 0.086813;
    }
    leakage_power () {
      when : "a&!b&!ci&!SLEEP";
      value : 8.02854;
    }
    leakage_power () {
      when : "a&!b&!ci&SLEEP";
      value : 0.0863144;
    }
    leakage_power () {
      when : "a&!b&ci&!SLEEP";
      value : 8.04274;
    }
    leakage_power () {
      when : "a&!b&ci&SLEEP";
      value : 0.0998738;
    }
    leakage_power () {
      when : "a&b&!ci&!SLEEP";
      value : 8.03448;
    }
    leakage_power () {
      when : "a&b&!ci&SLEEP";
      value : 0.0861986;
    }
    leakage_power () {
      when : "a&b&ci&!SLEEP";
      value : 17.6795;
    }
    leakage_power () {
      when : "a&b&ci&SLEEP";
      value : 0.099758;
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
      capacitance : 0.0107085;
      rise_capacitance : 0.0122177;
      fall_capacitance : 0.0091992;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("b") {
      direction : input;
      capacitance : 0.00418381;
      rise_capacitance : 0.00420445;
      fall_capacitance : 0.00416317;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("ci") {
      direction : input;
      capacitance : 0.00959516;
      rise_capacitance : 0.00962359;
      fall_capacitance : 0.00956674;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0169761;
      rise_capacitance : 0.0169749;
      fall_capacitance : 0.0169774;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("s") {
      direction : output;
      /* max_capacitance at input slew 0.8 ns, limited by the output transition reaching max_transition */
      function : "(!a&!b&ci&!SLEEP) | (!a&b&!ci&!SLEEP) | (a&!b&!ci&!SLEEP) | (a&b&ci&!SLEEP)";
      max_capacitance : 0.0376595;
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
          values ("1.03941, 1.168, 1.81391", \
            "1.09448, 1.2231, 1.87206", \
            "1.28963, 1.41101, 2.05127");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.110705, 0.247657, 1.02981", \
            "0.110763, 0.247674, 1.02981", \
            "0.110724, 0.247668, 1.02981");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("1.03553, 1.11722, 1.51708", \
            "1.08675, 1.16851, 1.57105", \
            "1.32748, 1.40919, 1.78626");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.100934, 0.19518, 0.756614", \
            "0.100924, 0.195141, 0.756614", \
            "0.101014, 0.195334, 0.756609");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("1.00397, 1.10611, 1.68035", \
            "1.05974, 1.16192, 1.73618", \
            "1.31538, 1.41753, 1.99181");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.110761, 0.24765, 1.0298", \
            "0.110693, 0.247637, 1.0298", \
            "0.110688, 0.24764, 1.02979");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.996971, 1.07876, 1.45614", \
            "1.04728, 1.12912, 1.50672", \
            "1.30774, 1.38954, 1.76752");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.100219, 0.193881, 0.756654", \
            "0.100249, 0.193865, 0.756651", \
            "0.100192, 0.193859, 0.756646");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.399004, 0.49905, 1.06858", \
            "0.449172, 0.549131, 1.11855", \
            "0.71138, 0.812121, 1.38246");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0969375, 0.229158, 1.01889", \
            "0.0975428, 0.228758, 1.01876", \
            "0.102847, 0.229403, 1.01882");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.370609, 0.455183, 0.895601", \
            "0.424108, 0.509056, 0.949839", \
            "0.672052, 0.759347, 1.16043");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0944288, 0.187441, 0.75234", \
            "0.0951415, 0.188201, 0.752209", \
            "0.0969933, 0.181991, 0.752076");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0806765, 0.0939687, 0.156592", \
            "0.0801849, 0.0934765, 0.156592", \
            "0.0796307, 0.0929192, 0.154756");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0655585, 0.0697269, 0.0732114", \
            "0.0650528, 0.0692292, 0.072878", \
            "0.0644611, 0.0686001, 0.0713517");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0742297, 0.0830948, 0.135255", \
            "0.0738663, 0.0827338, 0.134908", \
            "0.0734991, 0.0823567, 0.13454");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0593351, 0.059256, 0.0573126", \
            "0.0589482, 0.0588709, 0.0569285", \
            "0.0585423, 0.0584635, 0.0565374");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0283666, 0.0374389, 0.0909109", \
            "0.0280614, 0.0371392, 0.0906464", \
            "0.0277187, 0.0368509, 0.0905529");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0164257, 0.0169156, 0.0172721", \
            "0.0158521, 0.0162987, 0.0167274", \
            "0.0152339, 0.0156737, 0.0161006");
        }
      }
    }
    pin ("co") {
      direction : output;
      /* max_capacitance at input slew 0.8 ns, limited by the output transition reaching max_transition */
      function : "(!a&b&ci&!SLEEP) | (a&!b&ci&!SLEEP) | (a&b&!ci&!SLEEP) | (a&b&ci&!SLEEP)";
      max_capacitance : 0.0365431;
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
          values ("0.892813, 0.990698, 1.557", \
            "0.943543, 1.04151, 1.60774", \
            "1.18046, 1.27848, 1.84485");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.082993, 0.223031, 1.07323", \
            "0.0827521, 0.222498, 1.07434", \
            "0.0906895, 0.226379, 1.07044");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("1.13371, 1.22889, 1.64931", \
            "1.18481, 1.28001, 1.70069", \
            "1.42572, 1.52091, 1.94167");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0882249, 0.183292, 0.744522", \
            "0.0874454, 0.183262, 0.744519", \
            "0.0920116, 0.183329, 0.744489");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.908903, 1.00694, 1.57332", \
            "0.955902, 1.0539, 1.62023", \
            "1.16797, 1.26603, 1.83243");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0834702, 0.216027, 1.00732", \
            "0.0836363, 0.216033, 1.00732", \
            "0.0835767, 0.216013, 1.00732");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("1.155, 1.24955, 1.67629", \
            "1.2108, 1.30532, 1.73218", \
            "1.46637, 1.56089, 1.98801");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0892926, 0.184442, 0.745581", \
            "0.0892027, 0.184625, 0.745575", \
            "0.0893706, 0.184633, 0.74555");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.314918, 0.414356, 0.984795", \
            "0.35531, 0.454743, 1.02584", \
            "0.602489, 0.700434, 1.26891");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0819867, 0.214568, 1.00727", \
            "0.08212, 0.215068, 1.00747", \
            "0.0853026, 0.212778, 1.00637");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.400038, 0.491734, 0.936133", \
            "0.443048, 0.534601, 0.979498", \
            "0.699962, 0.7947, 1.24308");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0903177, 0.184543, 0.746953", \
            "0.0903034, 0.18431, 0.746997", \
            "0.0937964, 0.185983, 0.747121");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0576806, 0.0661974, 0.116152", \
            "0.0569373, 0.0654846, 0.115379", \
            "0.0561178, 0.0645759, 0.114729");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0882378, 0.0969704, 0.148607", \
            "0.0879523, 0.0966764, 0.148338", \
            "0.087624, 0.0964133, 0.148176");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0581942, 0.067, 0.118983", \
            "0.0577259, 0.0665357, 0.118528", \
            "0.0571692, 0.0659778, 0.117966");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0871142, 0.0956394, 0.145949", \
            "0.0868564, 0.0953844, 0.14571", \
            "0.0866792, 0.0951906, 0.145538");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0139682, 0.0235514, 0.0780767", \
            "0.0130339, 0.0225601, 0.0771825", \
            "0.0120933, 0.0214673, 0.0759047");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0472665, 0.0561619, 0.109093", \
            "0.0469727, 0.0558804, 0.108876", \
            "0.0467329, 0.0558093, 0.109134");
        }
      }
    }
  }
}
