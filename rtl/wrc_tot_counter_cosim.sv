`timescale 1ns/100ps

// Vector wrapper of wrc_tot_counter for ngspice's d_cosim
// Both modules are compiled with a 100 ps precision, because the Icarus shim
// reports an error whenever ngspice backs up a time step by more than one tick
// after the counter has advanced.
module wrc_tot_counter_cosim (
  input  logic [5:0] in,
  output logic [7:0] out
);

  wrc_tot_counter counter (
    .CLK    (in[0]),
    .DOUT   (in[1]),
    .RST_N  (in[2]),
    .EN     (in[3]),
    .RANGE  (in[4]),
    .CLEAR  (in[5]),
    .TOT    (out[5:0]),
    .HIT    (out[6]),
    .SETTLE (out[7])
  );

endmodule
