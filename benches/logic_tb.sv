`timescale 1ns / 1ps

module logic_tb;

    localparam real TICK_NS = 976562.5;

    logic       tick = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [3:0] sel;
    logic       busy;

    int checks = 0;
    int failures = 0;

    sequencer dut (.tick(tick), .rst_n(rst_n), .start(start), .sel(sel), .busy(busy));

    always #(TICK_NS / 2) tick = ~tick;

    // reference, counted in ticks from the first busy tick, which follows the tick that
    // samples start (20 ticks of each select and one tick of break, 83 in all)
    logic ref_start_seen = 1'b0;
    logic ref_active = 1'b0;
    int   ref_t = 0;

    always @(posedge tick or negedge rst_n)
        if (!rst_n) begin
            ref_start_seen <= 1'b0;
            ref_active     <= 1'b0;
            ref_t          <= 0;
        end else begin
            ref_start_seen <= start;
            if (!ref_active) begin
                ref_active <= ref_start_seen;
                ref_t      <= 0;
            end else if (ref_t == 82) begin
                ref_active <= 1'b0;
            end else begin
                ref_t <= ref_t + 1;
            end
        end

    function automatic logic [3:0] expected_sel();
        if (!ref_active || ref_t % 21 == 20)
            return 4'b0000;
        return 4'b0001 << (ref_t / 21);
    endfunction

    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %0t ns: %s (sel %b busy %b)", $time, what, sel, busy);
        end
    endtask

    // every tick against the reference
    always @(negedge tick) begin
        check(sel === expected_sel(), $sformatf("sel, expected %b", expected_sel()));
        check(busy === ref_active, $sformatf("busy, expected %b", ref_active));
    end

    // one-hot or all low on every change, however short
    always @(sel)
        check($onehot0(sel) && !$isunknown(sel), "sel not one-hot or all low");

    // stimulus moves a little after the falling edge, away from both the tick and the checks
    task automatic ticks(input int count);
        repeat (count) @(negedge tick);
        #1000;
    endtask

    task automatic pulse_start();
        start = 1'b1;
        ticks(1);
        start = 1'b0;
    endtask

    task automatic reset_now(input string where);
        rst_n = 1'b0;
        #100;
        check(sel === 4'b0000 && busy === 1'b0, {"outputs cleared at once, reset ", where});
        ticks(2);
        rst_n = 1'b1;
        ticks(3);
        check(sel === 4'b0000 && busy === 1'b0, {"idle after reset ", where});
    endtask

    // the selects seen through one sequence, with the length of each run
    logic [3:0] runs_sel[$];
    int         runs_len[$];
    int         busy_ticks;

    int reset_points[$] = {7, 20, 30, 50, 72, 82};

    task automatic record_sequence();
        logic [3:0] last;
        runs_sel.delete();
        runs_len.delete();
        busy_ticks = 0;
        last = 4'bxxxx;
        for (int wait_ticks = 0; busy !== 1'b1 && wait_ticks < 5; wait_ticks++)
            ticks(1);
        check(busy === 1'b1, "busy never rose");
        while (busy === 1'b1 && busy_ticks < 200) begin
            busy_ticks++;
            if (sel === last)
                runs_len[runs_len.size() - 1] = runs_len[runs_len.size() - 1] + 1;
            else begin
                runs_sel.push_back(sel);
                runs_len.push_back(1);
            end
            last = sel;
            ticks(1);
        end
        check(busy !== 1'b1, "busy still high after 200 ticks");
    endtask

    initial begin
        ticks(2);
        rst_n = 1'b1;
        ticks(3);

        // full sequence
        pulse_start();
        record_sequence();
        check(busy_ticks == 83, $sformatf("busy for %0d ticks, expected 83", busy_ticks));
        check(runs_sel.size() == 7, $sformatf("%0d runs of sel, expected 7", runs_sel.size()));
        for (int run = 0; run < runs_sel.size() && run < 7; run++) begin
            if (run % 2 == 0) begin
                check(runs_sel[run] === 4'b0001 << (run / 2), $sformatf("select %0d is %b", run / 2, runs_sel[run]));
                check(runs_len[run] == 20, $sformatf("dwell %0d of %0d ticks", run / 2, runs_len[run]));
            end else begin
                check(runs_sel[run] === 4'b0000, $sformatf("break %0d is %b", run / 2, runs_sel[run]));
                check(runs_len[run] == 1, $sformatf("break %0d of %0d ticks", run / 2, runs_len[run]));
            end
        end
        ticks(10);
        check(busy === 1'b0 && sel === 4'b0000, "stays idle after the sequence");

        // start while busy, a pulse in d4 and a level over most of d8
        pulse_start();
        ticks(30);
        pulse_start();
        ticks(32);
        start = 1'b1;
        ticks(15);
        start = 1'b0;
        ticks(20);
        check(busy === 1'b0, "start while busy restarted the sequence");

        // reset in the middle of each step, in a break, and on the last tick of d8
        foreach (reset_points[point]) begin
            int at;
            at = reset_points[point];
            pulse_start();
            ticks(at + 1);
            reset_now($sformatf("at tick %0d", at));
        end

        // reset between two ticks, asserted and released off the tick
        pulse_start();
        ticks(45);
        #200000;
        reset_now("between ticks");

        // a start held through reset is taken on the first tick after the release
        start = 1'b1;
        rst_n = 1'b0;
        ticks(4);
        check(busy === 1'b0 && sel === 4'b0000, "start held in reset");
        rst_n = 1'b1;
        ticks(1);
        start = 1'b0;
        record_sequence();
        check(busy_ticks == 83, $sformatf("after reset busy for %0d ticks, expected 83", busy_ticks));

        // start held high restarts after one idle tick, as a level while idle
        start = 1'b1;
        record_sequence();
        check(busy_ticks == 83, $sformatf("held start, busy for %0d ticks", busy_ticks));
        start = 1'b0;
        ticks(100);

        $display("logic_tb checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
