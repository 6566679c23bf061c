// Start-up sequencer: READY on the eighth osc edge after PD falls, then CLK = osc / 2.
module sictock_seq (
    input  logic osc,
    input  logic pd,
    output logic clk,
    output logic ready
);

    logic [2:0] count;

    // EDGE COUNTER
    // The counter holds once READY is set, so it stops toggling.
    always_ff @(posedge osc or posedge pd) begin
        if (pd) begin
            count <= 3'd0;
            ready <= 1'b0;
        end else if (!ready) begin
            count <= count + 3'd1;
            if (count == 3'd7)
                ready <= 1'b1;
        end
    end

    // CLOCK DIVIDER
    always_ff @(posedge osc or posedge pd) begin
        if (pd)
            clk <= 1'b0;
        else if (ready)
            clk <= ~clk;
    end

endmodule
