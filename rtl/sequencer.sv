module sequencer (
    input  logic       tick,
    input  logic       rst_n,
    input  logic       start,
    output logic [3:0] sel,
    output logic       busy
);

    localparam logic [4:0] DWELL_LAST = 5'd19;  // 20-tick dwell

    logic       start_seen;
    logic       gap;
    logic [1:0] step;
    logic [4:0] dwell_count;

    // start is asynchronous to tick, so it enters through one flop and only that flop sees
    // it. Every other flop then holds its reset value while idle, which also makes the
    // release of rst_n safe at any point of the tick.
    always_ff @(posedge tick or negedge rst_n)
        if (!rst_n)
            start_seen <= 1'b0;
        else
            start_seen <= start;

    always_ff @(posedge tick or negedge rst_n) begin
        if (!rst_n) begin
            sel         <= 4'b0000;
            busy        <= 1'b0;
            gap         <= 1'b0;
            step        <= 2'd0;
            dwell_count <= 5'd0;
        end else if (!busy) begin
            if (start_seen) begin
                sel  <= 4'b0001;
                busy <= 1'b1;
            end
        end else if (gap) begin
            // break over, select the next FDNR
            gap  <= 1'b0;
            step <= step + 2'd1;
            sel  <= 4'b0001 << (step + 2'd1);
        end else if (dwell_count == DWELL_LAST) begin
            dwell_count <= 5'd0;
            sel         <= 4'b0000;
            if (step == 2'd3) begin
                busy <= 1'b0;
                step <= 2'd0;
            end else begin
                gap <= 1'b1;
            end
        end else begin
            dwell_count <= dwell_count + 5'd1;
        end
    end

endmodule
