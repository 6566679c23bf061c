// Reset test of the sequencer, its RTL or its netlist: no output may be unknown once PD has reset the flops.
`timescale 1ns / 1ps
module seq_reset;

    localparam realtime OSC_PERIOD = 62500;
    localparam realtime OSC_HIGH = 1000;
    localparam realtime CHARGE = 60000;
    localparam realtime SAMPLE = 10;     // after each event, beyond the netlist's unit delays

    logic osc = 1'b0;
    logic pd = 1'b0;
    logic clk, ready;
    int samples = 0;
    int unknown = 0;

    sictock_seq dut (.osc(osc), .pd(pd), .clk(clk), .ready(ready));

    task automatic sample(input string where);
        samples++;
        if ($isunknown(clk)) begin
            unknown++;
            $display("unknown: clk is %b %s", clk, where);
        end
        if ($isunknown(ready)) begin
            unknown++;
            $display("unknown: ready is %b %s", ready, where);
        end
    endtask

    task automatic osc_edges(input int count);
        repeat (count) begin
            osc = 1'b1;
            #(SAMPLE) sample("after an osc edge");
            #(OSC_HIGH - SAMPLE) osc = 1'b0;
            #(OSC_PERIOD - OSC_HIGH);
        end
    endtask

    initial begin
        // POWER-UP
        // The flops start unknown, and the restart rises with the supply while osc is low.
        #10 pd = 1'b1;
        #(SAMPLE) sample("with PD high from power-up");
        #1000 sample("1 us into PD");

        // RELEASE AND RUN
        pd = 1'b0;
        #(SAMPLE) sample("at the release");
        #(CHARGE) osc_edges(12);

        // PD WITH OSC HIGH
        osc = 1'b1;
        #10 pd = 1'b1;
        #(SAMPLE) sample("with PD rising while osc is high");
        #100 osc = 1'b0;
        #(SAMPLE) sample("with osc falling during PD");
        #1000 pd = 1'b0;
        #(CHARGE) osc_edges(12);

        // PD AT AN OSC EDGE
        osc = 1'b1;
        pd = 1'b1;
        #(SAMPLE) sample("with PD rising at an osc edge");
        #(OSC_HIGH) osc = 1'b0;
        #1000 pd = 1'b0;
        #(CHARGE) osc_edges(12);

        $display("done: samples %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
