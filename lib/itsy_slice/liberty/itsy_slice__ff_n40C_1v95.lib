/* Liberty of our own cells, written by itsy_slice.characterize.liberty from ngspice
   measurements (itsy_slice.characterize.nldm). Corner ff: section ff of
   libs.tech/combined/sky130.lib.spice, 1.95 V, -40 C. ngspice: .options gmin=1e-15 trtol=1, .temp -40,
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
    cell_leakage_power : 1.70081;
    leakage_power () {
      when : "!a&!b&!ci&!SLEEP";
      value : 3.84866;
    }
    leakage_power () {
      when : "!a&!b&!ci&SLEEP";
      value : 0.0495387;
    }
    leakage_power () {
      when : "!a&!b&ci&!SLEEP";
      value : 5.51929;
    }
    leakage_power () {
      when : "!a&!b&ci&SLEEP";
      value : 0.0776301;
    }
    leakage_power () {
      when : "!a&b&!ci&!SLEEP";
      value : 0.0451995;
    }
    leakage_power () {
      when : "!a&b&!ci&SLEEP";
      value : 0.0675154;
    }
    leakage_power () {
      when : "!a&b&ci&!SLEEP";
      value : 0.0454504;
    }
    leakage_power () {
      when : "!a&b&ci&SLEEP";
      value : 0.0956069;
    }
    leakage_power () {
      when : "a&!b&!ci&!SLEEP";
      value : 3.84708;
    }
    leakage_power () {
      when : "a&!b&!ci&SLEEP";
      value : 0.0776565;
    }
    leakage_power () {
      when : "a&!b&ci&!SLEEP";
      value : 3.84733;
    }
    leakage_power () {
      when : "a&!b&ci&SLEEP";
      value : 0.105284;
    }
    leakage_power () {
      when : "a&b&!ci&!SLEEP";
      value : 3.8491;
    }
    leakage_power () {
      when : "a&b&!ci&SLEEP";
      value : 0.0951118;
    }
    leakage_power () {
      when : "a&b&ci&!SLEEP";
      value : 5.51972;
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
      capacitance : 0.0105795;
      rise_capacitance : 0.0121399;
      fall_capacitance : 0.00901913;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("b") {
      direction : input;
      capacitance : 0.00430661;
      rise_capacitance : 0.00432815;
      fall_capacitance : 0.00428506;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("ci") {
      direction : input;
      capacitance : 0.00888384;
      rise_capacitance : 0.00890379;
      fall_capacitance : 0.0088639;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0171595;
      rise_capacitance : 0.0171577;
      fall_capacitance : 0.0171612;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("s") {
      direction : output;
      /* max_capacitance at input slew 0.8 ns, limited by the table's largest load (the transition is 0.662826 ns there) */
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
          values ("0.480825, 0.560644, 0.943563", \
            "0.509373, 0.588819, 0.971611", \
            "0.702569, 0.763646, 1.12309");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0654151, 0.155203, 0.662517", \
            "0.0655296, 0.155311, 0.662555", \
            "0.0654104, 0.155817, 0.662826");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.474187, 0.512584, 0.682207", \
            "0.521672, 0.559943, 0.729745", \
            "0.687637, 0.726019, 0.896882");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0507498, 0.0917349, 0.323941", \
            "0.0495935, 0.0917033, 0.323947", \
            "0.0496033, 0.0920081, 0.323225");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.475936, 0.54036, 0.899965", \
            "0.522221, 0.586452, 0.94606", \
            "0.718855, 0.783416, 1.14297");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0654603, 0.155233, 0.662525", \
            "0.0654205, 0.155263, 0.662564", \
            "0.0657099, 0.155769, 0.662617");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.454327, 0.492702, 0.663031", \
            "0.504326, 0.54251, 0.713409", \
            "0.683957, 0.722144, 0.893093");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0499469, 0.0904202, 0.323991", \
            "0.0493909, 0.0906857, 0.323989", \
            "0.0492542, 0.0907154, 0.323966");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.185754, 0.249253, 0.609293", \
            "0.236371, 0.299489, 0.659348", \
            "0.416099, 0.478447, 0.841116");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0573993, 0.144904, 0.657597", \
            "0.057216, 0.144444, 0.657444", \
            "0.065001, 0.145536, 0.65946");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.173035, 0.213021, 0.395519", \
            "0.21862, 0.259187, 0.437543", \
            "0.394377, 0.44081, 0.626352");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0432666, 0.0840238, 0.321212", \
            "0.0454514, 0.0848222, 0.321178", \
            "0.0563656, 0.0923793, 0.318975");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.114742, 0.134002, 0.221322", \
            "0.113711, 0.133026, 0.22036", \
            "0.114378, 0.13351, 0.219615");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0965353, 0.102272, 0.108052", \
            "0.0957917, 0.101321, 0.107303", \
            "0.0958743, 0.101606, 0.108381");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.105715, 0.1186, 0.195926", \
            "0.104967, 0.117874, 0.195215", \
            "0.105657, 0.118541, 0.195937");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0880476, 0.0874009, 0.0845506", \
            "0.087179, 0.0865975, 0.083859", \
            "0.0878313, 0.0872987, 0.0845265");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0388499, 0.0523784, 0.132012", \
            "0.0383619, 0.0518903, 0.131647", \
            "0.0394477, 0.0528348, 0.132777");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0249244, 0.0255891, 0.0260309", \
            "0.0238029, 0.0244219, 0.0250471", \
            "0.0250547, 0.0250133, 0.0256023");
        }
      }
    }
    pin ("co") {
      direction : output;
      /* max_capacitance at input slew 0.8 ns, limited by the table's largest load (the transition is 0.690471 ns there) */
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
          values ("0.386305, 0.448799, 0.806574", \
            "0.424651, 0.48703, 0.844557", \
            "0.526998, 0.588245, 0.94529");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0561593, 0.158399, 0.691327", \
            "0.0561057, 0.159245, 0.690859", \
            "0.073398, 0.163843, 0.690471");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.516716, 0.556487, 0.737265", \
            "0.56369, 0.603782, 0.784657", \
            "0.735325, 0.775483, 0.957009");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0468255, 0.0890528, 0.324013", \
            "0.0475762, 0.0890133, 0.323981", \
            "0.0616883, 0.0944276, 0.328541");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.391768, 0.455415, 0.817447", \
            "0.422452, 0.485067, 0.843145", \
            "0.487512, 0.549888, 0.907703");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0577464, 0.146533, 0.657579", \
            "0.0576187, 0.14656, 0.65757", \
            "0.0574505, 0.146333, 0.657366");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.513904, 0.552676, 0.733753", \
            "0.560234, 0.599133, 0.780481", \
            "0.75758, 0.79608, 0.977278");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0483665, 0.0890231, 0.324126", \
            "0.048358, 0.0889773, 0.324109", \
            "0.0482699, 0.0889285, 0.324151");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.122501, 0.185278, 0.546116", \
            "0.157332, 0.219571, 0.580546", \
            "0.197325, 0.259734, 0.618078");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0537939, 0.143292, 0.657416", \
            "0.0545733, 0.143225, 0.657162", \
            "0.0685268, 0.144522, 0.656248");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.169151, 0.209312, 0.40144", \
            "0.211176, 0.251382, 0.443483", \
            "0.377609, 0.424749, 0.625494");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0440145, 0.0849221, 0.322865", \
            "0.0447116, 0.0853253, 0.32274", \
            "0.0580883, 0.0977725, 0.330081");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0859282, 0.0980164, 0.172468", \
            "0.084582, 0.0965237, 0.171107", \
            "0.0844096, 0.0963835, 0.170915");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.125302, 0.137961, 0.214995", \
            "0.124751, 0.137497, 0.214603", \
            "0.126173, 0.138838, 0.215924");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0857515, 0.0983639, 0.17566", \
            "0.0846008, 0.0972941, 0.174707", \
            "0.0849432, 0.097603, 0.174926");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.125164, 0.137252, 0.211691", \
            "0.124697, 0.136814, 0.211311", \
            "0.12575, 0.137864, 0.212445");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0232883, 0.0374839, 0.118216", \
            "0.0215713, 0.0356206, 0.116632", \
            "0.0235019, 0.036704, 0.117255");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0645048, 0.0777976, 0.156941", \
            "0.0641945, 0.0775656, 0.156843", \
            "0.0659687, 0.0795176, 0.159159");
        }
      }
    }
  }
  cell ("itsy_fa_slice_odd") {
    area : 88.8352;
    cell_leakage_power : 1.70053;
    leakage_power () {
      when : "!a&!b&!ci&!SLEEP";
      value : 3.84837;
    }
    leakage_power () {
      when : "!a&!b&!ci&SLEEP";
      value : 0.0492612;
    }
    leakage_power () {
      when : "!a&!b&ci&!SLEEP";
      value : 5.51901;
    }
    leakage_power () {
      when : "!a&!b&ci&SLEEP";
      value : 0.0773666;
    }
    leakage_power () {
      when : "!a&b&!ci&!SLEEP";
      value : 0.0449081;
    }
    leakage_power () {
      when : "!a&b&!ci&SLEEP";
      value : 0.067238;
    }
    leakage_power () {
      when : "!a&b&ci&!SLEEP";
      value : 0.0451712;
    }
    leakage_power () {
      when : "!a&b&ci&SLEEP";
      value : 0.0953431;
    }
    leakage_power () {
      when : "a&!b&!ci&!SLEEP";
      value : 3.84679;
    }
    leakage_power () {
      when : "a&!b&!ci&SLEEP";
      value : 0.0773792;
    }
    leakage_power () {
      when : "a&!b&ci&!SLEEP";
      value : 3.84705;
    }
    leakage_power () {
      when : "a&!b&ci&SLEEP";
      value : 0.10502;
    }
    leakage_power () {
      when : "a&b&!ci&!SLEEP";
      value : 3.8488;
    }
    leakage_power () {
      when : "a&b&!ci&SLEEP";
      value : 0.0948344;
    }
    leakage_power () {
      when : "a&b&ci&!SLEEP";
      value : 5.51945;
    }
    leakage_power () {
      when : "a&b&ci&SLEEP";
      value : 0.122476;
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
      capacitance : 0.0108037;
      rise_capacitance : 0.0124036;
      fall_capacitance : 0.00920377;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("b") {
      direction : input;
      capacitance : 0.00430639;
      rise_capacitance : 0.00432794;
      fall_capacitance : 0.00428484;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("ci") {
      direction : input;
      capacitance : 0.00956536;
      rise_capacitance : 0.00958556;
      fall_capacitance : 0.00954517;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0172633;
      rise_capacitance : 0.017264;
      fall_capacitance : 0.0172626;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("s") {
      direction : output;
      /* max_capacitance at input slew 0.8 ns, limited by the table's largest load (the transition is 0.666843 ns there) */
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
          values ("0.47756, 0.557007, 0.946045", \
            "0.508214, 0.584941, 0.973858", \
            "0.702581, 0.764407, 1.1246");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0674054, 0.158029, 0.666566", \
            "0.0674407, 0.158109, 0.666575", \
            "0.0674353, 0.1587, 0.666843");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.475009, 0.513136, 0.682464", \
            "0.522545, 0.560509, 0.730029", \
            "0.688546, 0.726722, 0.897389");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0500177, 0.091064, 0.325265", \
            "0.050077, 0.0910684, 0.325251", \
            "0.0490322, 0.091516, 0.324143");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.47373, 0.538173, 0.900228", \
            "0.519848, 0.584227, 0.946378", \
            "0.716486, 0.78127, 1.14326");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0674251, 0.158063, 0.66656", \
            "0.0672982, 0.15804, 0.666581", \
            "0.0675681, 0.158506, 0.666623");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.455038, 0.493113, 0.663197", \
            "0.505011, 0.542936, 0.713616", \
            "0.684652, 0.72261, 0.893326");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0489802, 0.0905292, 0.325309", \
            "0.0491552, 0.0905256, 0.325307", \
            "0.0489487, 0.090472, 0.325272");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.187389, 0.251405, 0.613469", \
            "0.237625, 0.301336, 0.663172", \
            "0.416991, 0.479871, 0.845004");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0583899, 0.146856, 0.661394", \
            "0.0582611, 0.146365, 0.661209", \
            "0.0654312, 0.147496, 0.663618");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.17333, 0.213113, 0.394301", \
            "0.218858, 0.259239, 0.437533", \
            "0.39454, 0.440783, 0.626261");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0434777, 0.0837357, 0.322073", \
            "0.0456787, 0.0845075, 0.32198", \
            "0.0565361, 0.0925195, 0.3193");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.116733, 0.135932, 0.223718", \
            "0.115697, 0.134949, 0.22261", \
            "0.116481, 0.135471, 0.221465");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0935858, 0.0992789, 0.105225", \
            "0.0926832, 0.098257, 0.104503", \
            "0.0928199, 0.0985076, 0.104758");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.107883, 0.120688, 0.197793", \
            "0.107135, 0.119962, 0.197095", \
            "0.10782, 0.120613, 0.197777");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0851438, 0.0845849, 0.081791", \
            "0.0843403, 0.0838105, 0.0810995", \
            "0.0850111, 0.0845388, 0.0817798");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0405121, 0.0539588, 0.133499", \
            "0.0400346, 0.0535147, 0.133165", \
            "0.0411882, 0.0545252, 0.134394");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0226795, 0.0233833, 0.0239254", \
            "0.0215676, 0.0221994, 0.0228877", \
            "0.0227606, 0.0227617, 0.0233567");
        }
      }
    }
    pin ("co") {
      direction : output;
      /* max_capacitance at input slew 0.8 ns, limited by the table's largest load (the transition is 0.682946 ns there) */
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
          values ("0.387474, 0.45012, 0.810543", \
            "0.425164, 0.4878, 0.848344", \
            "0.529425, 0.59102, 0.950627");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0498063, 0.142465, 0.685193", \
            "0.0499276, 0.143578, 0.684692", \
            "0.069203, 0.150605, 0.682946");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.535414, 0.577724, 0.758481", \
            "0.582216, 0.624418, 0.805043", \
            "0.75375, 0.79585, 0.976366");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0452435, 0.0874778, 0.321598", \
            "0.0443396, 0.0874526, 0.321581", \
            "0.0591661, 0.0961559, 0.329719");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.400084, 0.463577, 0.825607", \
            "0.423968, 0.487465, 0.849404", \
            "0.489457, 0.552141, 0.912625");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0506839, 0.138611, 0.653443", \
            "0.0505012, 0.138764, 0.653456", \
            "0.0503222, 0.138519, 0.653301");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.520509, 0.561682, 0.745783", \
            "0.566697, 0.608086, 0.792409", \
            "0.764206, 0.805175, 0.989343");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0454046, 0.0874691, 0.321611", \
            "0.0457626, 0.087501, 0.321578", \
            "0.0456219, 0.0874477, 0.32163");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.124882, 0.187579, 0.550014", \
            "0.15934, 0.221461, 0.583765", \
            "0.20327, 0.267303, 0.626303");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0469137, 0.136327, 0.653406", \
            "0.0477658, 0.136231, 0.65317", \
            "0.0643803, 0.138331, 0.651792");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.177438, 0.219674, 0.413632", \
            "0.218864, 0.261047, 0.45501", \
            "0.387416, 0.437511, 0.641162");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0418215, 0.0833616, 0.320421", \
            "0.0422557, 0.0838926, 0.320287", \
            "0.0549248, 0.0962292, 0.327803");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0823704, 0.0943934, 0.168954", \
            "0.0808778, 0.0928114, 0.167532", \
            "0.0807515, 0.0926134, 0.167378");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.127894, 0.140393, 0.216719", \
            "0.127359, 0.139914, 0.216313", \
            "0.128796, 0.141313, 0.2177");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.083109, 0.0958265, 0.173168", \
            "0.0821115, 0.0948344, 0.17223", \
            "0.0824602, 0.0951549, 0.172434");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.126388, 0.138324, 0.212321", \
            "0.125945, 0.137912, 0.211961", \
            "0.126992, 0.138942, 0.213047");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0188165, 0.0331044, 0.114029", \
            "0.0171146, 0.0312006, 0.112334", \
            "0.0189105, 0.0322239, 0.112763");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0677306, 0.080892, 0.15984", \
            "0.0674795, 0.0807429, 0.159818", \
            "0.0693638, 0.0828406, 0.162319");
        }
      }
    }
  }
}
