`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real TICK_NS = 976562.5;

    logic       tick = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic [3:0] sel;
    logic       busy;

    int         samples = 0;
    int         unknown = 0;
    logic [3:0] selects_seen = 4'b0000;
    logic       busy_seen = 1'b0;

    sequencer dut (.tick(tick), .rst_n(rst_n), .start(start), .sel(sel), .busy(busy));

    task automatic sample(input string where);
        int count;
        count = $countbits({sel, busy}, 1'bx, 1'bz);
        samples++;
        unknown += count;
        if (count > 0)
            $display("UNKNOWN %0t ns: %s (sel %b busy %b)", $time, where, sel, busy);
        if (!$isunknown(sel))
            selects_seen |= sel;
        if (busy === 1'b1)
            busy_seen = 1'b1;
    endtask

    task automatic ticks(input int count);
        repeat (count) begin
            @(negedge tick);
            sample("tick");
        end
        #1000;
    endtask

    // outputs are sampled on every tick once the first reset is in, and on every change
    logic armed = 1'b0;
    always #(TICK_NS / 2) tick = ~tick;
    always @(sel or busy)
        if (armed)
            #1 sample("change");

    initial begin
        // power-up: flip-flops unknown, no tick edge yet
        #1000;
        rst_n = 1'b0;
        #100;
        sample("reset before the first tick");
        armed = 1'b1;

        // tick running in reset, start high
        start = 1'b1;
        ticks(3);
        start = 1'b0;
        rst_n = 1'b1;
        ticks(3);

        // one sequence, a reset in d6, a second sequence
        start = 1'b1;
        ticks(1);
        start = 1'b0;
        ticks(90);
        start = 1'b1;
        ticks(1);
        start = 1'b0;
        ticks(50);
        rst_n = 1'b0;
        #100;
        sample("reset in d6");
        ticks(2);
        rst_n = 1'b1;
        ticks(2);
        start = 1'b1;
        ticks(1);
        start = 1'b0;
        ticks(90);

        $display("logic_reset_tb samples %0d unknown %0d selects %b busy %b",
                 samples, unknown, selects_seen, busy_seen);
        $finish;
    end

endmodule
