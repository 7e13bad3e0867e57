// jindamp_cal_tb: self-checking Icarus bench of the offset-trim search against a model of the comparator and trim DAC.
`timescale 1ns / 1ps

module jindamp_cal_tb;

  localparam real        T     = 1000.0;     // 1 MHz calibration clock, ns
  localparam logic [5:0] MID   = 6'b100000;
  localparam int         N_CAL = 17;         // clk periods from en to done, cal_en high (README, Pins)
  localparam int         N_SKIP = 5;         // the same with cal_en low
  localparam int         CAL_RISE = 3;       // cal rises at en's third clk edge (two-flop synchroniser)
  localparam int         CAL_FALL = 15;      // and falls at the edge that decides bit 0

  // Figures printed by the transistor benches, typed in:
  localparam real IU_NA   = 20.10;           // unit current, nA (bench trimdac, iu_na, typical)
  localparam real LSB_TYP = 0.2010;          // LSB at gm1 = 200 uS, mV (bench trimdac, lsb_mv, typical)
  localparam real GM1_MIN = 196.5;           // gm1 at slow_hot, uS (bench stage1, gm1_us)
  localparam real GM1_MAX = 324.8;           // gm1 at fast_cold, uS (bench stage1, gm1_us)
  // The DNL is below 1e-4 LSB (bench trimdac, dnl_max_lsb), far under the sweep's LSB/16 step,
  // so the DAC is modelled with exact binary weights. Polarity (bench dr4_polarity): comp is
  // high at code 111111 and low at 000000, i.e. comp = 1 when the correction exceeds the offset.
  localparam real T_COMP_DR1 = 830.0;        // comparator's response to a code step, ns: the largest
                                             // crossing of bench dr1_comparator (extracted), 0.83 us
  localparam real T_COMP_MAX = 1500.0;       // and the limit of that bench, 1.5 us

  logic       clk = 1'b0, en, cal_en = 1'b0;
  logic       comp;
  logic       cal, done;
  logic [5:0] trim;

  jindamp_cal dut (.clk, .en, .cal_en, .comp, .cal, .trim, .done);

  // ---- clock: runs while clk_run is set, and holds its level while not
  bit clk_run = 1'b1;
  always #(T / 2) if (clk_run) clk = ~clk;

  // ---- comparator and trim DAC
  // Net DAC current into v1 is (2c - 63 - cal) Iu (bench trimdac), so the input-referred
  // correction is (c - 31.5 - cal/2) LSB with LSB = 2 Iu / gm1: the half-LSB unit is on
  // only during the search and centres the residual (design review DR-3).
  real x_mv   = 0.0;                         // input offset
  real lsb_mv = LSB_TYP;
  real t_comp = T_COMP_DR1;

  function automatic real corr_mv(input logic [5:0] c, input logic k, input real lsb);
    return (real'(c) - 31.5 - (k ? 0.5 : 0.0)) * lsb;
  endfunction

  logic comp_now, comp_slow;
  assign comp_now = corr_mv(trim, cal, lsb_mv) > x_mv;
  always @(comp_now) comp_slow <= #(t_comp) comp_now;   // transport delay of the amplifier
  initial comp_slow = 1'b0;

  bit comp_wrong = 1'b0;                     // inverts the comparator (decision-edge cases)
  assign comp = comp_wrong ? ~comp_now : comp_slow;

  // ---- bookkeeping
  int  failures = 0, cases = 0, n_msg = 0;
  real res_max = 0.0;

  task automatic fail(input string what);
    failures++;
    if (n_msg < 30) $display("FAIL at %.3f us: %s", $realtime / 1000.0, what);
    n_msg++;
  endtask

  // The floor rule of the RTL with the half unit: the search keeps a bit while the trial's
  // correction (c - 32) LSB does not exceed x, and so ends on floor(x/LSB) + 32, in 0..63.
  // x is k/16 LSB throughout, so the rule is taken on the integer k.
  function automatic logic [5:0] floor_code(input int k16);
    int c = (k16 >>> 4) + 32;
    return c < 0 ? 6'd0 : c > 63 ? 6'd63 : 6'(c);
  endfunction

  // ---- period monitor: each output one nanosecond after every clk rise
  int  n_edge = 0;                           // clk rises since en rose
  real t_en = 0.0;
  bit  check_time = 1'b1;                    // off while the clock is stopped on purpose

  always @(negedge en) n_edge = 0;

  always @(posedge clk) begin
    #1;
    if (!en) begin
      if (cal !== 1'b0 || done !== 1'b0 || trim !== MID)
        fail($sformatf("en low: cal %b done %b trim %b, not 0 0 100000", cal, done, trim));
    end else begin
      n_edge++;
      if (cal_en) begin
        if (cal !== (n_edge >= CAL_RISE && n_edge < CAL_FALL))
          fail($sformatf("cal_en high, edge %0d: cal = %b", n_edge, cal));
        if (done !== (n_edge >= N_CAL))
          fail($sformatf("cal_en high, edge %0d: done = %b", n_edge, done));
      end else begin
        if (cal !== 1'b0 || trim !== MID)
          fail($sformatf("cal_en low, edge %0d: cal %b trim %b", n_edge, cal, trim));
        if (done !== (n_edge >= N_SKIP))
          fail($sformatf("cal_en low, edge %0d: done = %b", n_edge, done));
      end
    end
  end

  real n_done;
  int  n_max;
  always @(posedge done) begin
    n_done = ($realtime - t_en) / T;
    n_max  = cal_en ? N_CAL : N_SKIP;
    if (!en) fail("done rose with en low");
    else if (check_time && (n_done <= n_max - 1 || n_done > n_max))
      fail($sformatf("done %.3f periods after en, not within (%0d, %0d]", n_done, n_max - 1, n_max));
  end

  // ---- en rises 0.3 T after a clk rise; en falls (asynchronously) and is checked at once
  task automatic enable(input bit ce);
    cal_en = ce;
    @(posedge clk);
    #(0.3 * T);
    en = 1'b1;
    t_en = $realtime;
  endtask

  task automatic disable_now();
    en = 1'b0;
    #0.001;
    if (cal !== 1'b0 || done !== 1'b0 || trim !== MID)
      fail($sformatf("1 ps after en fell: cal %b done %b trim %b", cal, done, trim));
  endtask

  task automatic wait_edges(input int n);
    wait (n_edge >= n);
    #1;                                      // after the monitor's sample of that edge
  endtask

  // a full search at x = k16/16 LSB; returns the code held at done
  task automatic search(input int k16, output logic [5:0] code);
    x_mv = k16 * lsb_mv / 16.0;
    enable(1'b1);
    wait_edges(N_CAL + 2);
    code = trim;
    cases++;
    if (done !== 1'b1) fail($sformatf("x = %0d/16 LSB: no done", k16));
    @(posedge clk);
    #(0.6 * T);
    disable_now();
  endtask

  task automatic check_code(input int k16, input logic [5:0] code, input string where);
    logic [5:0] want = floor_code(k16);
    if (code !== want)
      fail($sformatf("%s: x = %0d/16 LSB (LSB %.4f mV): code %b, floor rule %b",
                     where, k16, lsb_mv, code, want));
  endtask

  // LSB = 2 Iu / gm1 (mV with Iu in nA and gm1 in uS)
  real lsb_list[4]   = '{LSB_TYP, 2.0 * IU_NA / GM1_MIN, 2.0 * IU_NA / GM1_MAX, LSB_TYP};
  int  fall_edges[10] = '{1, 2, 3, 4, 8, 14, 15, 16, 17, 20};
  int  skip_k[3]     = '{-16 * 20 - 3, 7, 16 * 25 + 9};
  int  stop_edges[6] = '{2, 3, 4, 9, 14, 16};
  int  dec_k[2]      = '{16 * 10 + 5, -16 * 13 - 11};

  // ---- the checks
  logic [5:0] code, ref_code;
  logic [7:0] held;
  logic [5:0] right, upper, flip;            // decision-edge cases: code, bits above j, bit j flipped
  int         e_set;
  real        res;
  int         k_ref;

  initial begin
    #0 en = 1'b0;                            // X to 0 once every process waits: the reset at power-up
    #(2.2 * T);

    // 1. DR-3's sweep: the offset over the trim range and two LSB beyond, in LSB/16 steps,
    // at the LSB of the typical bench and at the ends of gm1's range; then once more at the
    // typical LSB with the slowest comparator, which still shows the last bit at the middle edge.
    foreach (lsb_list[i]) begin
      lsb_mv = lsb_list[i];
      t_comp = i < 3 ? T_COMP_DR1 : T_COMP_MAX;
      for (int k = -34 * 16; k <= 34 * 16; k++) begin
        search(k, code);
        check_code(k, code, "sweep");
        if (k >= -32 * 16 && k <= 32 * 16) begin
          res = (x_mv - corr_mv(code, 1'b0, lsb_mv)) / lsb_mv;
          if (res < 0) res = -res;
          if (res > res_max) res_max = res;
          if (res > 0.5 + 1e-9)
            fail($sformatf("x = %0d/16 LSB: residual %.4f LSB", k, res));
        end
      end
    end
    lsb_mv = LSB_TYP;
    t_comp = T_COMP_DR1;

    // 2. en falls in the middle of a search (and later) and rises again.
    foreach (fall_edges[i]) begin
      x_mv = -9.25 * lsb_mv;
      enable(1'b1);
      wait_edges(fall_edges[i]);
      #(0.6 * T - 2);
      disable_now();
      repeat (2) @(posedge clk);
      k_ref = 16 * 13 + 11;                  // a code far from the interrupted one
      search(k_ref, code);
      check_code(k_ref, code, $sformatf("after en fell at edge %0d", fall_edges[i]));
    end
    // en falls with the clock stopped: the reset needs no clock edge
    x_mv = 7.5 * lsb_mv;
    enable(1'b1);
    wait_edges(9);
    clk_run = 1'b0;
    #(0.8 * T);
    disable_now();
    #(2 * T);
    clk_run = 1'b1;
    k_ref = -16 * 21 - 5;
    search(k_ref, code);
    check_code(k_ref, code, "after en fell with the clock stopped");

    // 3. cal_en low: no search, mid-scale kept, done after five periods.
    foreach (skip_k[i]) begin
      x_mv = skip_k[i] * lsb_mv / 16.0;
      enable(1'b0);
      wait_edges(N_SKIP + 6);
      cases++;
      if (trim !== MID || done !== 1'b1) fail($sformatf("cal_en low: trim %b done %b", trim, done));
      @(posedge clk);
      #(0.6 * T);
      disable_now();
    end

    // 4. The clock stopped in a search, at either level, and restarted.
    k_ref = 16 * 5 + 9;
    search(k_ref, ref_code);
    check_code(k_ref, ref_code, "before the clock stops");
    foreach (stop_edges[i]) begin
      x_mv = k_ref * lsb_mv / 16.0;
      enable(1'b1);
      wait_edges(stop_edges[i]);
      if (i % 2) @(negedge clk);             // stop low, else high
      check_time = 1'b0;
      clk_run = 1'b0;
      held = {cal, trim, done};
      repeat (40) begin
        #(0.25 * T);
        if ({cal, trim, done} !== held)
          fail($sformatf("clock stopped after edge %0d: outputs moved", stop_edges[i]));
      end
      clk_run = 1'b1;
      wait_edges(N_CAL + 2);
      cases++;
      if (done !== 1'b1 || trim !== ref_code)
        fail($sformatf("clock stopped after edge %0d: code %b, %b without the stop",
                       stop_edges[i], trim, ref_code));
      @(posedge clk);
      #(0.6 * T);
      disable_now();
      check_time = 1'b1;
    end

    // 5. comp changes between the two periods of a bit. Bit j is set at edge 3 + 2(5 - j) and
    // decided at edge 5 + 2(5 - j) from comp at that edge; comp at the edge between is not read.
    foreach (dec_k[m]) begin
      for (int j = 5; j >= 0; j--) begin
        e_set = CAL_RISE + 2 * (5 - j);
        right = floor_code(dec_k[m]);
        upper = right & ~6'((1 << (j + 1)) - 1);
        flip  = upper | (right[j] ? 6'((1 << j) - 1) : 6'(1 << j));

        // (a) wrong through the first period and the middle edge, right at the deciding edge
        x_mv = dec_k[m] * lsb_mv / 16.0;
        enable(1'b1);
        wait_edges(e_set);
        comp_wrong = 1'b1;
        @(posedge clk);
        #(0.5 * T);
        comp_wrong = 1'b0;
        wait_edges(N_CAL + 2);
        cases++;
        if (trim !== right)
          fail($sformatf("bit %0d, comp wrong until after the middle edge: code %b, not %b",
                         j, trim, right));
        @(posedge clk);
        #(0.6 * T);
        disable_now();

        // (b) right at the middle edge, wrong around the deciding edge: that bit goes the
        // other way and the bits after it follow the offset (all ones or all zeros)
        enable(1'b1);
        wait_edges(e_set + 1);
        #(0.5 * T - 2);
        comp_wrong = 1'b1;
        @(posedge clk);
        #1;
        comp_wrong = 1'b0;
        wait_edges(N_CAL + 2);
        cases++;
        if (trim !== flip)
          fail($sformatf("bit %0d, comp wrong at the deciding edge: code %b, not %b",
                         j, trim, flip));
        @(posedge clk);
        #(0.6 * T);
        disable_now();
      end
    end

    $display("cases = %0d", cases);
    $display("residual_max_lsb = %.4f", res_max);
    $display("failures = %0d", failures);
    $finish;
  end

  // a hung search is a broken bench, not a count
  initial begin
    #(1.0e9);
    $fatal(1, "jindamp_cal_tb: time limit reached");
  end

endmodule
