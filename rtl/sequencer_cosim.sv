// Vector wrapper that lets ngspice's d_cosim run the sequencer under Icarus.
`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [2:0] din,   // {por_n, pd, clki}
    output logic [1:0] dout   // {fs_loop, fs_ref}
);

  sequencer core (
      .clki   (din[0]),
      .pd     (din[1]),
      .por_n  (din[2]),
      .fs_ref (dout[0]),
      .fs_loop(dout[1])
  );

endmodule
