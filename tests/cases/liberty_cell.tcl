# Liberty fixture cell

set liberty_cell {
    name uctile_dff
    area 18.144
    dont_touch true
    dont_use true
    ff {names {IQ IQN} clocked_on CK next_state D}
    leakage {
        {when "!D & !CK & !Q" value 12.5}
        {when "D & !CK & Q" value 15.25}
    }
    pins {
        {
            name D direction input
            capacitance 0.0012 rise_capacitance 0.00115 fall_capacitance 0.00125
            max_transition 0.5
            timing {
                {
                    related_pin CK timing_type setup_rising
                    tables {
                        rise_constraint {
                            variables {related_pin_transition constrained_pin_transition}
                            index {{0.02 0.2} {0.02 0.2}}
                            values {{0.041 0.063} {0.052 0.047}}
                        }
                        fall_constraint {
                            variables {related_pin_transition constrained_pin_transition}
                            index {{0.02 0.2} {0.02 0.2}}
                            values {{0.058 0.066} {0.069 0.071}}
                        }
                    }
                }
                {
                    related_pin CK timing_type hold_rising
                    tables {
                        rise_constraint {
                            variables {related_pin_transition constrained_pin_transition}
                            index {{0.02 0.2} {0.02 0.2}}
                            values {{-0.012 -0.021} {0.009 -0.004}}
                        }
                        fall_constraint {
                            variables {related_pin_transition constrained_pin_transition}
                            index {{0.02 0.2} {0.02 0.2}}
                            values {{-0.018 0.003} {-0.007 -0.025}}
                        }
                    }
                }
            }
            internal_power {
                {
                    when "!CK"
                    tables {
                        rise_power {
                            variables {input_transition_time}
                            index {{0.01 0.1 0.3}}
                            values {0.0093 0.0089 0.0079}
                        }
                        fall_power {
                            variables {input_transition_time}
                            index {{0.01 0.1 0.3}}
                            values {0.0114 0.0112 0.0111}
                        }
                    }
                }
                {
                    when "CK"
                    tables {
                        rise_power {
                            variables {input_transition_time}
                            index {{0.01 0.1 0.3}}
                            values {0.0012 0.00104 0.00107}
                        }
                        fall_power {
                            variables {input_transition_time}
                            index {{0.01 0.1 0.3}}
                            values {0.0042 0.00398 0.00403}
                        }
                    }
                }
            }
        }
        {
            name CK direction input clock true
            capacitance 0.0021
            max_transition 0.5
            timing {
                {
                    related_pin CK timing_type min_pulse_width
                    tables {
                        rise_constraint {
                            variables {related_pin_transition}
                            index {{0.02 0.2}}
                            values {0.125 0.11}
                        }
                        fall_constraint {
                            variables {related_pin_transition}
                            index {{0.02 0.2}}
                            values {0.13 0.145}
                        }
                    }
                }
            }
            internal_power {
                {
                    tables {
                        rise_power {
                            variables {input_transition_time}
                            index {{0.02 0.2}}
                            values {0.00182 0.00197}
                        }
                        fall_power {
                            variables {input_transition_time}
                            index {{0.02 0.2}}
                            values {0.00141 0.00153}
                        }
                    }
                }
            }
        }
        {
            name Q direction output
            capacitance 0 max_capacitance 0.05
            function IQ
            timing {
                {
                    related_pin CK timing_type rising_edge timing_sense non_unate
                    tables {
                        cell_rise {
                            variables {input_net_transition total_output_net_capacitance}
                            index {{0.02 0.2} {0.001 0.01}}
                            values {{0.101 0.152} {0.123 0.174}}
                        }
                        rise_transition {
                            variables {input_net_transition total_output_net_capacitance}
                            index {{0.02 0.2} {0.001 0.01}}
                            values {{0.031 0.092} {0.033 0.095}}
                        }
                        cell_fall {
                            variables {input_net_transition total_output_net_capacitance}
                            index {{0.02 0.2} {0.001 0.01}}
                            values {{0.094 0.138} {0.112 0.161}}
                        }
                        fall_transition {
                            variables {input_net_transition total_output_net_capacitance}
                            index {{0.02 0.2} {0.001 0.01}}
                            values {{0.027 0.081} {0.029 0.084}}
                        }
                    }
                }
            }
        }
    }
}
