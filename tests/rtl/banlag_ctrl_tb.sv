// Directed testbench of the Banlag controller with a behavioural detector.
`timescale 1ns/1ps

module banlag_ctrl_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [9:0] code = 10'd0;
  logic       load = 1'b0;
  logic [1:0] gain = 2'd0;
  logic [6:0] trim_in = 7'd0;
  logic       trim_use = 1'b0;
  logic       dec;
  logic [6:0] trim, trim_out;
  logic       cal_done, cal_fail, err;
  logic [1:0] gain_q;
  logic [4:0] fine;
  logic       sel, selb, arm, rrst;
  logic [2:0] pre;
  logic       start2, hold, cal_en;

  integer passed = 0;
  integer failed = 0;
  integer answer = 64;
  integer hold_toggles = 0;
  int targets[6] = '{0, 3, 64, 77, 124, 127};

  banlag_ctrl dut (.*);

  always #2 clk = ~clk;

  // DETECTOR MODEL
  // The replica is early (DEC = 1) when the trim gives more current than the answer needs.
  always @(trim) dec <= #3 (trim > answer);

  always @(hold) if (rst_n) hold_toggles = hold_toggles + 1;

  task automatic check(input string name, input logic ok);
    if (ok) begin
      passed = passed + 1;
    end else begin
      failed = failed + 1;
      $display("FAIL %s (t = %0t)", name, $time);
    end
  endtask

  task automatic power_up(input integer target, input logic use_stored, input logic [6:0] stored);
    answer = target;
    trim_use = use_stored;
    trim_in = stored;
    rst_n = 1'b0;
    #13.3;
    check("reset trim is mid-code", trim == 7'd64);
    check("reset holds the release side", rrst === 1'b1 && arm === 1'b0 && cal_done === 1'b0);
    rst_n = 1'b1;
  endtask

  task automatic wait_running();
    wait (cal_done === 1'b1);
    repeat (8) @(posedge clk);
    #0.5;
  endtask

  task automatic host_load(input logic [4:0] k, input logic [4:0] f, input logic [1:0] g);
    #1.7;
    code = {k, f};
    gain = g;
    load = 1'b1;
    #10;
    load = 1'b0;
    #10;
    code = 10'h3ff;
    gain = 2'd3;
  endtask

  function automatic logic [4:0] start_slot(input logic [4:0] k);
    return 5'(({4'd0, k[0]} + 6'd32 - {1'b0, k}) % 32);
  endfunction

  task automatic check_restart(input string name, input logic [4:0] k, input logic [4:0] f);
    logic [4:0] q0;
    q0 = start_slot(k);
    check({name, " fine"}, fine == f);
    check({name, " sel"}, sel == k[0] && selb == ~k[0]);
    check({name, " pre"}, pre == q0[4:2] && start2 == q0[1] && q0[0] == 1'b0);
    check({name, " running"}, arm === 1'b1 && rrst === 1'b0);
  endtask

  // A restart shows as arm low with rrst high
  logic saw_stop = 1'b0;
  always @(posedge clk) begin
    if (!arm && rrst) saw_stop <= 1'b1;
  end

  initial begin
    // SEARCH CONVERGENCE
    begin : search_cases
      foreach (targets[i]) begin
        power_up(targets[i], 1'b0, 7'd0);
        @(posedge clk);
        #0.5;
        wait (cal_en === 1'b1);
        check("search opens the replica", arm === 1'b1 && rrst === 1'b1 && fine == 5'd0 && sel == 1'b0);
        wait_running();
        check($sformatf("search answer %0d", targets[i]), trim == 7'(targets[i]) && trim_out == 7'(targets[i]));
        check($sformatf("cal_fail for %0d", targets[i]),
              cal_fail == (targets[i] == 0 || targets[i] == 127));
        check("replica stopped", cal_en === 1'b0);
        check_restart("default code", 5'd0, 5'd0);
      end
    end

    // STORED TRIM
    power_up(20, 1'b1, 7'd93);
    fork
      begin
        wait_running();
      end
      begin
        repeat (40) begin
          @(posedge clk);
          if (cal_en) failed = failed + 1;
        end
      end
    join
    check("trim_use loads the stored trim", trim == 7'd93 && trim_out == 7'd93 && cal_done);

    // FIRST CODE TAKEN AT RESET
    code = {5'd9, 5'd3};
    gain = 2'd3;
    power_up(20, 1'b1, 7'd93);
    wait_running();
    repeat (4) @(posedge clk);
    #0.5;
    check_restart("code on CODE at reset", 5'd9, 5'd3);
    check("gain on GAIN at reset", gain_q == 2'd3 && err == 1'b0);
    code = 10'd0;

    // RESTART FOR EVEN AND ODD K
    host_load(5'd6, 5'd5, 2'd2);
    repeat (6) @(posedge clk);
    #0.5;
    check_restart("even K", 5'd6, 5'd5);
    check("gain taken", gain_q == 2'd2 && err == 1'b0);

    host_load(5'd13, 5'd17, 2'd1);
    repeat (6) @(posedge clk);
    #0.5;
    check_restart("odd K", 5'd13, 5'd17);
    check("gain taken again", gain_q == 2'd1);

    // REFUSED CODE
    host_load(5'd28, 5'd3, 2'd0);
    repeat (6) @(posedge clk);
    #0.5;
    check("K = 28 refused", err == 1'b1);
    check_restart("code kept after refusal", 5'd13, 5'd17);
    check("gain kept after refusal", gain_q == 2'd1);

    // HITLESS STEP
    host_load(5'd2, 5'd17, 2'd1);
    repeat (6) @(posedge clk);
    #0.5;
    check("err clears on an accepted load", err == 1'b0);
    check_restart("K = 2", 5'd2, 5'd17);
    begin : hitless
      int toggles_before;
      logic [2:0] pre_before;
      toggles_before = hold_toggles;
      pre_before = pre;
      saw_stop = 1'b0;
      host_load(5'd6, 5'd17, 2'd3);
      repeat (6) @(posedge clk);
      #0.5;
      check("hitless step toggles hold once", hold_toggles == toggles_before + 1);
      check("hitless step keeps running", saw_stop == 1'b0 && arm && !rrst && pre == pre_before);
      check("hitless step takes the gain", gain_q == 2'd3);
      // Same F but +3 is not hitless
      host_load(5'd9, 5'd17, 2'd3);
      repeat (6) @(posedge clk);
      #0.5;
      check("K + 3 restarts", saw_stop == 1'b1 && hold_toggles == toggles_before + 1);
      check_restart("K = 9", 5'd9, 5'd17);
    end

    // LOAD DURING THE SEARCH
    power_up(40, 1'b0, 7'd0);
    wait (cal_en === 1'b1);
    repeat (3) @(posedge clk);
    host_load(5'd3, 5'd9, 2'd2);
    check("load waits for the search", cal_done == 1'b0 && fine == 5'd0 && rrst);
    host_load(5'd27, 5'd30, 2'd1);
    wait_running();
    repeat (4) @(posedge clk);
    #0.5;
    check("search still converges", trim == 7'd40);
    check_restart("latest load applied after the search", 5'd27, 5'd30);
    check("gain of the latest load", gain_q == 2'd1);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "controller test failed");
    $finish;
  end

  initial begin
    #20000;
    $display("FAIL timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "controller test timed out");
  end

endmodule
