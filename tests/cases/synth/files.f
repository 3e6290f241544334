held.sv
pair.sv
