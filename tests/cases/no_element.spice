* case_no_element, a subcircuit with nothing in it
.subckt case_no_element Y A VDD VSS
.ends case_no_element
