// jindamp_cal_cosim: jindamp_cal with one input and one output vector, for ngspice's d_cosim.
// vlnggen orders a top module's ports its own way; d_cosim maps each bracketed node list
// MSB first: [clk en cal_en heavy_load comp] [cal t5 t4 t3 t2 t1 t0 done hl].

`timescale 1ns / 1ps

module jindamp_cal_cosim (
    input  wire [4:0] din,
    output wire [8:0] dout
);

  wire       cal;
  wire [5:0] trim;
  wire       done;
  wire       hl;

  jindamp_cal u_cal (
      .clk       (din[4]),
      .en        (din[3]),
      .cal_en    (din[2]),
      .heavy_load(din[1]),
      .comp      (din[0]),
      .cal       (cal),
      .trim      (trim),
      .done      (done),
      .hl        (hl)
  );

  assign dout = {cal, trim, done, hl};

endmodule
