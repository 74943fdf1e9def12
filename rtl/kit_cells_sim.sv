// ---------------------------------------------------------------------------
// kit_cells_sim.sv    switches for the kit's cell models in simulation
// ---------------------------------------------------------------------------

// Listed ahead of the kit's Verilog in RTL_SIM_MODELS, never synthesised.
// The kit's timing views need delayed specify signals that Icarus leaves
// undriven, so the functional views are chosen, with unit delays off.
`define FUNCTIONAL
`define UNIT_DELAY
