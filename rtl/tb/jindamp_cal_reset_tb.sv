// jindamp_cal_reset_tb: four-state reset test of the offset-trim search in Icarus: no output X or Z through and after EN low.
`timescale 1ns / 1ps

module jindamp_cal_reset_tb;

  localparam real T = 1000.0;                // 1 MHz calibration clock, ns

  logic       clk, en, cal_en, heavy_load, comp;
  logic       cal, done, hl;
  logic [5:0] trim;

  jindamp_cal dut (.clk, .en, .cal_en, .heavy_load, .comp, .cal, .trim, .done, .hl);

  int unknown = 0, samples = 0, n_msg = 0;

  task automatic sample(input string where);
    samples++;
    // any X or Z bit (Icarus 13's $isunknown reads {cal, trim, done, hl} as unknown when it is not)
    if (^{cal, trim, done, hl} === 1'bx) begin
      unknown++;
      if (n_msg < 20)
        $display("UNKNOWN at %.3f us (%s): cal %b trim %b done %b hl %b", $realtime / 1000.0,
                 where, cal, trim, done, hl);
      n_msg++;
    end
  endtask

  // comp, cal_en and heavy_load are driven from time zero; en is low from time zero, its
  // X to 0 taken once every process waits (#0), as a pin held low at power-up
  initial begin
    clk        = 1'b0;
    cal_en     = 1'b1;
    heavy_load = 1'b0;
    comp       = 1'b0;
    #0 en      = 1'b0;
  end

  // comp from a comparator that trips above code 37, so the search moves every bit
  always @(trim) comp = (trim > 6'd37);

  // before the first clock edge
  initial begin
    #1;
    repeat (5) begin
      sample("before the first clk edge");
      #(0.1 * T - 1);
    end
  end

  // at every clock edge, both edges: the value at the edge and just after it
  bit clk_run = 1'b1;
  always #(T / 2) if (clk_run) clk = ~clk;
  always @(clk) if ($realtime > 0) begin    // clk's start at time zero is no edge
    sample("at a clk edge");
    #1;
    sample("1 ns after a clk edge");
  end

  initial begin
    #(3.3 * T);     en = 1'b1;               // released: a full search
    #(21 * T);      en = 1'b0;               // low again after done
    #(2.4 * T);     en = 1'b1;
    #(7.6 * T);     en = 1'b0;               // low in the middle of a search
    #(3 * T);       cal_en = 1'b0;
    #(0.4 * T);     en = 1'b1;               // released with cal_en low
    #(8 * T);       en = 1'b0;
    cal_en = 1'b1;
    #(1.3 * T);     en = 1'b1;
    #(20 * T);      en = 1'b0;
    // the heavy-load mode: a full search, one cut short, and heavy_load moved while enabled
    #(1.2 * T);     heavy_load = 1'b1;
    #(1.1 * T);     en = 1'b1;
    #(65 * T);      en = 1'b0;
    #(2.4 * T);     en = 1'b1;
    #(13.6 * T);    heavy_load = 1'b0;
    #(3.1 * T);     en = 1'b0;
    #(1.7 * T);     en = 1'b1;
    #(20 * T);      en = 1'b0;
    // heavy_load rising with en, then one period after en and moved again after the reading edge
    #(2.2 * T);     heavy_load = 1'b1; en = 1'b1;
    #(62 * T);      heavy_load = 1'b0; en = 1'b0;
    #(1.4 * T);     en = 1'b1;
    #(1 * T);       heavy_load = 1'b1;
    #(2.8 * T);     heavy_load = 1'b0;
    #(20 * T);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
