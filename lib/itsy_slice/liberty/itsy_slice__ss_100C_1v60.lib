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
}
