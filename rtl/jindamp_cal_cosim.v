// jindamp_cal_cosim: jindamp_cal with one input and one output vector, for ngspice's d_cosim.
// vlnggen orders a top module's ports its own way; d_cosim maps each bracketed node list
// MSB first: [clk en cal_en comp] [cal t5 t4 t3 t2 t1 t0 done].

`timescale 1ns / 1ps

module jindamp_cal_cosim (
    input  wire [3:0] din,
    output wire [7:0] dout
);

  wire       cal;
  wire [5:0] trim;
  wire       done;

  jindamp_cal u_cal (
      .clk   (din[3]),
      .en    (din[2]),
      .cal_en(din[1]),
      .comp  (din[0]),
      .cal   (cal),
      .trim  (trim),
      .done  (done)
  );

  assign dout = {cal, trim, done};

endmodule
