rtl/sim/kit_cells.v
rtl/phasegen_logic.sv
