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
    area : 73.8208;
    cell_leakage_power : 1.68375;
    leakage_power () {
      when : "!a&!b&!ci&!SLEEP";
      value : 0.027624;
    }
    leakage_power () {
      when : "!a&!b&!ci&SLEEP";
      value : 0.0198769;
    }
    leakage_power () {
      when : "!a&!b&ci&!SLEEP";
      value : 3.83799;
    }
    leakage_power () {
      when : "!a&!b&ci&SLEEP";
      value : 0.0480275;
    }
    leakage_power () {
      when : "!a&b&!ci&!SLEEP";
      value : 3.82937;
    }
    leakage_power () {
      when : "!a&b&!ci&SLEEP";
      value : 0.0378831;
    }
    leakage_power () {
      when : "!a&b&ci&!SLEEP";
      value : 3.82867;
    }
    leakage_power () {
      when : "!a&b&ci&SLEEP";
      value : 0.0660338;
    }
    leakage_power () {
      when : "a&!b&!ci&!SLEEP";
      value : 5.50183;
    }
    leakage_power () {
      when : "a&!b&!ci&SLEEP";
      value : 0.0665686;
    }
    leakage_power () {
      when : "a&!b&ci&!SLEEP";
      value : 5.50114;
    }
    leakage_power () {
      when : "a&!b&ci&SLEEP";
      value : 0.0942548;
    }
    leakage_power () {
      when : "a&b&!ci&!SLEEP";
      value : 0.0373379;
    }
    leakage_power () {
      when : "a&b&!ci&SLEEP";
      value : 0.0839947;
    }
    leakage_power () {
      when : "a&b&ci&!SLEEP";
      value : 3.8477;
    }
    leakage_power () {
      when : "a&b&ci&SLEEP";
      value : 0.111681;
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
      capacitance : 0.0122572;
      rise_capacitance : 0.0148361;
      fall_capacitance : 0.00967834;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("b") {
      direction : input;
      capacitance : 0.00489449;
      rise_capacitance : 0.00491503;
      fall_capacitance : 0.00487395;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("ci") {
      direction : input;
      capacitance : 0.0112977;
      rise_capacitance : 0.01132;
      fall_capacitance : 0.0112754;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0110209;
      rise_capacitance : 0.0110214;
      fall_capacitance : 0.0110204;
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
          values ("0.571275, 0.720099, 1.61148", \
            "0.605613, 0.749752, 1.63173", \
            "0.830947, 0.974056, 1.77808");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.199797, 0.407109, 1.4881", \
            "0.200292, 0.407672, 1.48794", \
            "0.187767, 0.380872, 1.48477");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.481566, 0.550508, 0.958564", \
            "0.515756, 0.585728, 0.980005", \
            "0.742025, 0.811816, 1.14839");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.139931, 0.215393, 0.614541", \
            "0.139813, 0.216354, 0.615463", \
            "0.131433, 0.198621, 0.607933");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.551612, 0.712575, 1.52416", \
            "0.599104, 0.760202, 1.57146", \
            "0.822227, 0.983304, 1.79478");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.198738, 0.402441, 1.48952", \
            "0.1987, 0.402348, 1.48953", \
            "0.198656, 0.402298, 1.48953");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.465469, 0.542967, 0.859049", \
            "0.512198, 0.589848, 0.905997", \
            "0.735482, 0.813439, 1.12875");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.136627, 0.2027, 0.599505", \
            "0.136769, 0.202626, 0.599509", \
            "0.1374, 0.20288, 0.599579");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.17663, 0.324029, 1.12555", \
            "0.220116, 0.368517, 1.17292", \
            "0.415036, 0.590327, 1.39894");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.18893, 0.375808, 1.48176", \
            "0.188783, 0.375497, 1.48167", \
            "0.265825, 0.418336, 1.48045");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.11862, 0.154707, 0.396678", \
            "0.168181, 0.204778, 0.434802", \
            "0.340173, 0.382451, 0.604541");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0566064, 0.118895, 0.541562", \
            "0.0682857, 0.124068, 0.54378", \
            "0.15236, 0.219394, 0.588271");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0855707, 0.103741, 0.190055", \
            "0.0849854, 0.103085, 0.188193", \
            "0.0800749, 0.0926097, 0.16988");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0683556, 0.0737283, 0.0947455", \
            "0.0677371, 0.0731909, 0.0936161", \
            "0.0707969, 0.0766604, 0.104559");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0738107, 0.0861316, 0.162464", \
            "0.073572, 0.085888, 0.162236", \
            "0.0746124, 0.0869554, 0.163394");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0570097, 0.0565954, 0.0560026", \
            "0.0567433, 0.0563295, 0.0557439", \
            "0.0578629, 0.0574273, 0.0567636");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0313238, 0.0441842, 0.123221", \
            "0.0305985, 0.0437059, 0.123084", \
            "0.0313261, 0.0444353, 0.123854");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0173982, 0.0173654, 0.017226", \
            "0.0170679, 0.0171851, 0.0172042", \
            "0.0184023, 0.0184385, 0.0185725");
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
          values ("0.320832, 0.39686, 0.834387", \
            "0.362686, 0.438403, 0.87574", \
            "0.585822, 0.658921, 1.09698");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.079135, 0.195451, 0.849777", \
            "0.0786394, 0.19799, 0.845665", \
            "0.0735556, 0.184873, 0.805578");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.503508, 0.540391, 0.717527", \
            "0.551927, 0.588113, 0.765025", \
            "0.730049, 0.766249, 0.942592");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0538761, 0.0973073, 0.344803", \
            "0.0535916, 0.0974099, 0.344795", \
            "0.0526529, 0.0975666, 0.345052");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.515553, 0.587456, 1.02449", \
            "0.538536, 0.610606, 1.04773", \
            "0.543281, 0.614531, 1.05067");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0793954, 0.188433, 0.80572", \
            "0.0787733, 0.188525, 0.805729", \
            "0.079181, 0.189541, 0.805758");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.618571, 0.656927, 0.840312", \
            "0.665769, 0.704361, 0.887938", \
            "0.88926, 0.927625, 1.11183");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0542792, 0.0983124, 0.348177", \
            "0.0546471, 0.0982666, 0.348173", \
            "0.0548257, 0.0982562, 0.348085");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.137847, 0.204663, 0.627414", \
            "0.166513, 0.232979, 0.656405", \
            "0.194579, 0.259909, 0.682178");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0635082, 0.165872, 0.793224", \
            "0.0642693, 0.166495, 0.793536", \
            "0.0762102, 0.168728, 0.793847");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.170667, 0.209642, 0.404325", \
            "0.21612, 0.25561, 0.450199", \
            "0.386087, 0.431661, 0.628213");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0483749, 0.0907526, 0.337762", \
            "0.0501115, 0.0914123, 0.33757", \
            "0.0615405, 0.101129, 0.339748");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0546332, 0.0671587, 0.14596", \
            "0.0541549, 0.0667154, 0.145791", \
            "0.0576623, 0.0708165, 0.150396");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0993027, 0.110843, 0.185358", \
            "0.0985725, 0.110177, 0.184786", \
            "0.101149, 0.112862, 0.187585");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0556985, 0.068942, 0.148679", \
            "0.0553369, 0.0685608, 0.148329", \
            "0.0565221, 0.0696439, 0.14924");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0910145, 0.102315, 0.175329", \
            "0.0909291, 0.102232, 0.17528", \
            "0.0919003, 0.103284, 0.176527");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0153383, 0.0289833, 0.109029", \
            "0.0148011, 0.0285648, 0.108901", \
            "0.0158569, 0.0293117, 0.1098");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0502524, 0.0628113, 0.141384", \
            "0.0497314, 0.0624711, 0.141393", \
            "0.0502853, 0.0630898, 0.141846");
        }
      }
    }
  }
  cell ("itsy_fa_slice_odd") {
    area : 73.8208;
    cell_leakage_power : 1.68375;
    leakage_power () {
      when : "!a&!b&!ci&!SLEEP";
      value : 0.027624;
    }
    leakage_power () {
      when : "!a&!b&!ci&SLEEP";
      value : 0.0198769;
    }
    leakage_power () {
      when : "!a&!b&ci&!SLEEP";
      value : 3.83799;
    }
    leakage_power () {
      when : "!a&!b&ci&SLEEP";
      value : 0.0480275;
    }
    leakage_power () {
      when : "!a&b&!ci&!SLEEP";
      value : 3.82937;
    }
    leakage_power () {
      when : "!a&b&!ci&SLEEP";
      value : 0.0378831;
    }
    leakage_power () {
      when : "!a&b&ci&!SLEEP";
      value : 3.82867;
    }
    leakage_power () {
      when : "!a&b&ci&SLEEP";
      value : 0.0660338;
    }
    leakage_power () {
      when : "a&!b&!ci&!SLEEP";
      value : 5.50183;
    }
    leakage_power () {
      when : "a&!b&!ci&SLEEP";
      value : 0.0665686;
    }
    leakage_power () {
      when : "a&!b&ci&!SLEEP";
      value : 5.50114;
    }
    leakage_power () {
      when : "a&!b&ci&SLEEP";
      value : 0.0942548;
    }
    leakage_power () {
      when : "a&b&!ci&!SLEEP";
      value : 0.0373379;
    }
    leakage_power () {
      when : "a&b&!ci&SLEEP";
      value : 0.0839947;
    }
    leakage_power () {
      when : "a&b&ci&!SLEEP";
      value : 3.8477;
    }
    leakage_power () {
      when : "a&b&ci&SLEEP";
      value : 0.111681;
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
      capacitance : 0.0122572;
      rise_capacitance : 0.0148361;
      fall_capacitance : 0.00967834;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("b") {
      direction : input;
      capacitance : 0.00489449;
      rise_capacitance : 0.00491503;
      fall_capacitance : 0.00487395;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("ci") {
      direction : input;
      capacitance : 0.0112977;
      rise_capacitance : 0.01132;
      fall_capacitance : 0.0112754;
      max_transition : 0.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0110209;
      rise_capacitance : 0.0110214;
      fall_capacitance : 0.0110204;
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
          values ("0.571275, 0.720099, 1.61148", \
            "0.605613, 0.749752, 1.63173", \
            "0.830947, 0.974056, 1.77808");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.199797, 0.407109, 1.4881", \
            "0.200292, 0.407672, 1.48794", \
            "0.187767, 0.380872, 1.48477");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.481566, 0.550508, 0.958564", \
            "0.515756, 0.585728, 0.980005", \
            "0.742025, 0.811816, 1.14839");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.139931, 0.215393, 0.614541", \
            "0.139813, 0.216354, 0.615463", \
            "0.131433, 0.198621, 0.607933");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.551612, 0.712575, 1.52416", \
            "0.599104, 0.760202, 1.57146", \
            "0.822227, 0.983304, 1.79478");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.198738, 0.402441, 1.48952", \
            "0.1987, 0.402348, 1.48953", \
            "0.198656, 0.402298, 1.48953");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.465469, 0.542967, 0.859049", \
            "0.512198, 0.589848, 0.905997", \
            "0.735482, 0.813439, 1.12875");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.136627, 0.2027, 0.599505", \
            "0.136769, 0.202626, 0.599509", \
            "0.1374, 0.20288, 0.599579");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.17663, 0.324029, 1.12555", \
            "0.220116, 0.368517, 1.17292", \
            "0.415036, 0.590327, 1.39894");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.18893, 0.375808, 1.48176", \
            "0.188783, 0.375497, 1.48167", \
            "0.265825, 0.418336, 1.48045");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.11862, 0.154707, 0.396678", \
            "0.168181, 0.204778, 0.434802", \
            "0.340173, 0.382451, 0.604541");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0566064, 0.118895, 0.541562", \
            "0.0682857, 0.124068, 0.54378", \
            "0.15236, 0.219394, 0.588271");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0855707, 0.103741, 0.190055", \
            "0.0849854, 0.103085, 0.188193", \
            "0.0800749, 0.0926097, 0.16988");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0683556, 0.0737283, 0.0947455", \
            "0.0677371, 0.0731909, 0.0936161", \
            "0.0707969, 0.0766604, 0.104559");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0738107, 0.0861316, 0.162464", \
            "0.073572, 0.085888, 0.162236", \
            "0.0746124, 0.0869554, 0.163394");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0570097, 0.0565954, 0.0560026", \
            "0.0567433, 0.0563295, 0.0557439", \
            "0.0578629, 0.0574273, 0.0567636");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0313238, 0.0441842, 0.123221", \
            "0.0305985, 0.0437059, 0.123084", \
            "0.0313261, 0.0444353, 0.123854");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0173982, 0.0173654, 0.017226", \
            "0.0170679, 0.0171851, 0.0172042", \
            "0.0184023, 0.0184385, 0.0185725");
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
          values ("0.320832, 0.39686, 0.834387", \
            "0.362686, 0.438403, 0.87574", \
            "0.585822, 0.658921, 1.09698");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.079135, 0.195451, 0.849777", \
            "0.0786394, 0.19799, 0.845665", \
            "0.0735556, 0.184873, 0.805578");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.503508, 0.540391, 0.717527", \
            "0.551927, 0.588113, 0.765025", \
            "0.730049, 0.766249, 0.942592");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0538761, 0.0973073, 0.344803", \
            "0.0535916, 0.0974099, 0.344795", \
            "0.0526529, 0.0975666, 0.345052");
        }
      }
      timing () {
        related_pin : "b";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.515553, 0.587456, 1.02449", \
            "0.538536, 0.610606, 1.04773", \
            "0.543281, 0.614531, 1.05067");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0793954, 0.188433, 0.80572", \
            "0.0787733, 0.188525, 0.805729", \
            "0.079181, 0.189541, 0.805758");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.618571, 0.656927, 0.840312", \
            "0.665769, 0.704361, 0.887938", \
            "0.88926, 0.927625, 1.11183");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0542792, 0.0983124, 0.348177", \
            "0.0546471, 0.0982666, 0.348173", \
            "0.0548257, 0.0982562, 0.348085");
        }
      }
      timing () {
        related_pin : "ci";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.137847, 0.204663, 0.627414", \
            "0.166513, 0.232979, 0.656405", \
            "0.194579, 0.259909, 0.682178");
        }
        rise_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0635082, 0.165872, 0.793224", \
            "0.0642693, 0.166495, 0.793536", \
            "0.0762102, 0.168728, 0.793847");
        }
        cell_fall ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.170667, 0.209642, 0.404325", \
            "0.21612, 0.25561, 0.450199", \
            "0.386087, 0.431661, 0.628213");
        }
        fall_transition ("delay_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0483749, 0.0907526, 0.337762", \
            "0.0501115, 0.0914123, 0.33757", \
            "0.0615405, 0.101129, 0.339748");
        }
      }
      internal_power () {
        related_pin : "a";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0546332, 0.0671587, 0.14596", \
            "0.0541549, 0.0667154, 0.145791", \
            "0.0576623, 0.0708165, 0.150396");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0993027, 0.110843, 0.185358", \
            "0.0985725, 0.110177, 0.184786", \
            "0.101149, 0.112862, 0.187585");
        }
      }
      internal_power () {
        related_pin : "b";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0556985, 0.068942, 0.148679", \
            "0.0553369, 0.0685608, 0.148329", \
            "0.0565221, 0.0696439, 0.14924");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0910145, 0.102315, 0.175329", \
            "0.0909291, 0.102232, 0.17528", \
            "0.0919003, 0.103284, 0.176527");
        }
      }
      internal_power () {
        related_pin : "ci";
        rise_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0153383, 0.0289833, 0.109029", \
            "0.0148011, 0.0285648, 0.108901", \
            "0.0158569, 0.0293117, 0.1098");
        }
        fall_power ("power_3x3_1") {
          index_1 ("0.02, 0.15, 0.8");
          index_2 ("0.001, 0.008, 0.05");
          values ("0.0502524, 0.0628113, 0.141384", \
            "0.0497314, 0.0624711, 0.141393", \
            "0.0502853, 0.0630898, 0.141846");
        }
      }
    }
  }
}
