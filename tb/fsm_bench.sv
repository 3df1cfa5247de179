// Calibration FSM bench

`timescale 1ns / 1ps

module fsm_bench;

  `include "tank_table.svh"

  // calibration sequence in clocks
  localparam int SYNC_CLOCKS   = 2;
  localparam int START_CLOCKS  = 30;
  localparam int KICK_CLOCKS   = 2;
  localparam int TRIAL_CLOCKS  = 28;
  localparam int TRIALS        = 6;
  localparam int SETTLE_CLOCKS = 21;
  localparam int LOCK_CLOCKS   = SYNC_CLOCKS + START_CLOCKS + TRIALS * (KICK_CLOCKS + TRIAL_CLOCKS)
                                 + KICK_CLOCKS + SETTLE_CLOCKS;
  localparam int FULL_CODE     = 63;
  localparam int NOTHING_TRIPS = 64;

  // bench timing
  localparam real CLOCK_PERIOD_NS = 1000.0;
  localparam real STEP_NS         = 50.0;
  localparam real COMP_DELAY_NS   = 850.0;
  localparam real EN_PHASE_NS     = 300.0;
  localparam int  RESET_CLOCKS    = 3;
  localparam int  HOLD_CLOCKS     = 20;
  localparam int  TIMEOUT_CLOCKS  = LOCK_CLOCKS + 50;
  localparam int  GROUP_SIZE      = 16;

  // EN drop in the middle of trial 3
  localparam int DROP_TRIAL     = 3;
  localparam int DROP_AT_CLOCKS = SYNC_CLOCKS + START_CLOCKS + (DROP_TRIAL - 1) * (KICK_CLOCKS + TRIAL_CLOCKS)
                                  + KICK_CLOCKS + TRIAL_CLOCKS / 2;
  localparam int DROP_CLOCKS    = 4;
  localparam int DROP_LOWEST    = 37;

  logic       clk;
  logic       en;
  logic       comp;
  wire  [5:0] code;
  wire        locked;
  wire        saturated;

  int  target = NOTHING_TRIPS;
  real amplitude_mv = 0.0;
  bit  above;

  int failures = 0;
  int cases = 0;
  int unknown_outputs = 0;

  cal_fsm dut (
    .clk       (clk),
    .en        (en),
    .comp      (comp),
    .code      (code),
    .locked    (locked),
    .saturated (saturated)
  );

  // Leave CLK unknown for half a period, then run it at 1 MHz
  initial begin
    #(CLOCK_PERIOD_NS / 2) clk = 1'b0;
    forever #(CLOCK_PERIOD_NS / 2) clk = ~clk;
  end

  // Move the tank curve along the code axis so that the target is its lowest tripping code
  function automatic int table_index(input int code_value);
    int index;
    index = code_value - target + TANK_LOWEST;
    return index < 0 ? 0 : index > FULL_CODE ? FULL_CODE : index;
  endfunction

  function automatic real steady_mv(input int code_value);
    return TANK_STEADY_MV[table_index(code_value)];
  endfunction

  function automatic real settle_us(input int code_value);
    return TANK_SETTLE_US[table_index(code_value)];
  endfunction

  // Step the tank half a step off the clock grid, so that COMP never moves on a CLK edge
  initial begin
    real fraction;

    #(STEP_NS / 2);
    forever begin
      if (en !== 1'b1 || (^code) === 1'bx) begin
        amplitude_mv = 0.0;
      end else begin
        fraction = STEP_NS / (1000.0 * settle_us(code));
        // Cap the step at the steady swing, so a settle time under one step cannot overshoot
        if (fraction > 1.0) begin
          fraction = 1.0;
        end
        amplitude_mv += (steady_mv(code) - amplitude_mv) * fraction;
      end
      above = amplitude_mv > TANK_TRIP_MV;
      #(STEP_NS);
    end
  end

  // Delay the trip like the transistor comparator, as a transport delay
  always @(above) begin
    comp <= #(COMP_DELAY_NS) above;
  end

  // Trials never apply code 0, so a lowest tripping code of 0 locks at the same code as one of 1
  function automatic int expected_lock_code(input int lowest);
    int lock_code;
    lock_code = (lowest < 1 ? 1 : lowest) + 1;
    return lock_code > FULL_CODE ? FULL_CODE : lock_code;
  endfunction

  // Run the ideal search up to a trial and return that trial's code
  function automatic int expected_trial_code(input int lowest, input int trial);
    int result;
    int trial_bit;
    result = 0;
    for (int number = 1; number < trial; number++) begin
      trial_bit = 1 << (TRIALS - number);
      if ((result | trial_bit) < lowest) begin
        result = result | trial_bit;
      end
    end
    return result | (1 << (TRIALS - trial));
  endfunction

  function automatic int shifted_lowest();
    for (int code_value = 0; code_value <= FULL_CODE; code_value++) begin
      if (steady_mv(code_value) > TANK_TRIP_MV) begin
        return code_value;
      end
    end
    return NOTHING_TRIPS;
  endfunction

  // Test each bit on its own, because Icarus 13 misreads $isunknown on net concatenations
  function automatic int count_unknown();
    int count;
    count = 0;
    for (int index = 0; index < 6; index++) begin
      if (code[index] === 1'bx || code[index] === 1'bz) begin
        count++;
      end
    end
    if (locked === 1'bx || locked === 1'bz) begin
      count++;
    end
    if (saturated === 1'bx || saturated === 1'bz) begin
      count++;
    end
    return count;
  endfunction

  task automatic fail(input string name, input string what);
    failures++;
    $display("  FAIL %s: %s", name, what);
  endtask

  task automatic check_reset_values(input string name, input string when);
    if (code !== 6'd63 || locked !== 1'b0 || saturated !== 1'b0) begin
      fail(name, $sformatf("%s, code %0d, locked %b, saturated %b, expected 63, 0, 0",
                           when, code, locked, saturated));
    end
  endtask

  // Raise EN between two CLK edges
  task automatic enable_fsm();
    @(posedge clk);
    #(EN_PHASE_NS);
    en = 1'b1;
  endtask

  task automatic disable_fsm(input string name);
    en = 1'b0;
    #1;
    check_reset_values(name, "EN low");
    repeat (RESET_CLOCKS) @(posedge clk);
    #1;
    check_reset_values(name, "EN held low");
  endtask

  // Count CLK edges from the rise of EN to the first one after which LOCKED is high
  task automatic wait_locked(output int clocks);
    clocks = 0;
    while (locked !== 1'b1 && clocks < TIMEOUT_CLOCKS) begin
      @(posedge clk);
      #1;
      clocks++;
    end
  endtask

  task automatic check_lock(input string name, input int lowest);
    int       clocks;
    int       lock_code;
    bit       lock_saturated;
    bit [5:0] held_code;
    logic     held_saturated;

    lock_code      = expected_lock_code(lowest);
    lock_saturated = lowest == NOTHING_TRIPS;
    cases++;

    wait_locked(clocks);
    if (locked !== 1'b1) begin
      fail(name, $sformatf("no LOCKED within %0d clocks, code %0d", TIMEOUT_CLOCKS, code));
      return;
    end
    if (clocks != LOCK_CLOCKS) begin
      fail(name, $sformatf("LOCKED after %0d clocks, expected %0d", clocks, LOCK_CLOCKS));
    end
    if (code !== lock_code[5:0]) begin
      fail(name, $sformatf("lock code %0d, expected %0d", code, lock_code));
    end
    if (saturated !== lock_saturated) begin
      fail(name, $sformatf("SATURATED %b, expected %b", saturated, lock_saturated));
    end

    // Hold the lock while EN stays high
    held_code      = code;
    held_saturated = saturated;
    for (int clock = 1; clock <= HOLD_CLOCKS; clock++) begin
      @(posedge clk);
      #1;
      if (code !== held_code || locked !== 1'b1 || saturated !== held_saturated) begin
        fail(name, $sformatf("%0d clocks after LOCKED, code %0d, locked %b, saturated %b",
                             clock, code, locked, saturated));
        break;
      end
    end
  endtask

  task automatic check_curve(input string name, input int lowest);
    int found;
    target = lowest;
    found  = shifted_lowest();
    if (found != lowest) begin
      fail(name, $sformatf("shifted tank curve trips first at code %0d", found));
    end
  endtask

  task automatic run_search(input int lowest);
    string name;
    if (lowest == NOTHING_TRIPS) begin
      name = "nothing trips";
    end else begin
      name = $sformatf("lowest %0d", lowest);
    end
    check_curve(name, lowest);
    disable_fsm(name);
    enable_fsm();
    check_lock(name, lowest);
  endtask

  task automatic check_table();
    int found;
    found = NOTHING_TRIPS;
    for (int code_value = FULL_CODE; code_value >= 0; code_value--) begin
      if (TANK_STEADY_MV[code_value] > TANK_TRIP_MV) begin
        found = code_value;
      end
      if (TANK_SETTLE_US[code_value] <= 0.0) begin
        fail("tank table", $sformatf("settle time %.3f us at code %0d", TANK_SETTLE_US[code_value], code_value));
      end
      if (code_value > 0 && TANK_STEADY_MV[code_value] < TANK_STEADY_MV[code_value - 1]) begin
        fail("tank table", $sformatf("steady swing falls from code %0d to %0d", code_value - 1, code_value));
      end
    end
    if (found != TANK_LOWEST) begin
      fail("tank table", $sformatf("lowest tripping code %0d, TANK_LOWEST %0d", found, TANK_LOWEST));
    end
  endtask

  task automatic reset_test();
    int count;

    // Drive EN low from unknown while CLK is still unknown
    #100;
    en = 1'b0;
    repeat (RESET_CLOCKS) @(posedge clk);
    #1;
    count = count_unknown();
    unknown_outputs += count;
    check_reset_values("reset", "EN held low after power-up");
    $display("  %0d unknown outputs with EN held low", count);

    enable_fsm();
    repeat (SYNC_CLOCKS + 1) @(posedge clk);
    #1;
    count = count_unknown();
    unknown_outputs += count;
    $display("  %0d unknown outputs %0d clocks after EN rose", count, SYNC_CLOCKS + 1);
  endtask

  task automatic drop_test();
    string name;
    int    trial_code;

    name       = $sformatf("EN drop, lowest %0d", DROP_LOWEST);
    trial_code = expected_trial_code(DROP_LOWEST, DROP_TRIAL);
    check_curve(name, DROP_LOWEST);
    disable_fsm(name);
    enable_fsm();
    repeat (DROP_AT_CLOCKS) @(posedge clk);
    #(EN_PHASE_NS);
    if (code !== trial_code[5:0] || locked !== 1'b0) begin
      fail(name, $sformatf("before the drop, code %0d, locked %b, expected trial code %0d",
                           code, locked, trial_code));
    end

    // Drop EN for a few clocks, then search again
    en = 1'b0;
    #1;
    check_reset_values(name, "EN dropped");
    for (int clock = 1; clock <= DROP_CLOCKS; clock++) begin
      @(posedge clk);
      #1;
      check_reset_values(name, $sformatf("%0d clocks into the drop", clock));
    end
    enable_fsm();
    check_lock(name, DROP_LOWEST);
  endtask

  initial begin
    int group_failures;

    $display("fsm_bench: lock expected %0d clocks after EN, trip %.1f mV, table's lowest tripping code %0d",
             LOCK_CLOCKS, TANK_TRIP_MV, TANK_LOWEST);

    $display("tank table");
    check_table();

    $display("reset from unknown inputs");
    reset_test();

    // Search every lowest tripping code, then a tank that never trips
    for (int first = 0; first <= NOTHING_TRIPS; first += GROUP_SIZE) begin
      int last;
      last = first + GROUP_SIZE - 1 > NOTHING_TRIPS ? NOTHING_TRIPS : first + GROUP_SIZE - 1;
      group_failures = failures;
      if (first == NOTHING_TRIPS) begin
        $display("search with nothing tripping");
      end else begin
        $display("searches with lowest tripping codes %0d to %0d", first, last);
      end
      for (int lowest = first; lowest <= last; lowest++) begin
        run_search(lowest);
      end
      $display("  %0d failures", failures - group_failures);
    end

    $display("EN drop in trial %0d, lowest tripping code %0d", DROP_TRIAL, DROP_LOWEST);
    group_failures = failures;
    drop_test();
    $display("  %0d failures", failures - group_failures);

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
