// ----------------------------------------------------------------------
//  cell_node.sv
//  Cell node with its input decoupling
// ----------------------------------------------------------------------

module cell_node;

  real c_cell_f;
  real volts;

  task automatic configure(input real capacitance);
    c_cell_f = capacitance;
    volts    = 0.0;
  endtask

  task automatic preset(input real level);
    volts = level;
  endtask

  // C dV/dt = Icell - Iin, explicit Euler
  task automatic step(input real dt, input real source_a, input real load_a);
    volts = volts + dt * (source_a - load_a) / c_cell_f;
  endtask

endmodule
