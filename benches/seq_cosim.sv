// Self-checking wrapper of the sequencer in ngspice's d_cosim, clocked by the oscillator model.
`timescale 1ns / 1ps
module seq_cosim (
    input  wire  [0:0] sense,    // osc
    output logic [2:0] drive     // run, clk, ready
);

    localparam realtime SETTLE = 100;        // after an osc edge, well inside its high pulse
    localparam realtime PD_WIDTH = 5000;
    localparam realtime FIRST_RELEASE = 5000;
    localparam int AFTER_READY = 12;         // edges run after each release that reaches READY

    logic osc;
    logic pd = 1'b0;
    logic powered = 1'b0;
    logic clk, ready;

    // The deck inverts run into the model's pd, so that pd is high at the operating point, where
    // every d_cosim output reads 0. run stays low until the flops have seen the first PD edge.
    assign osc = sense[0];
    assign drive = {powered & ~pd, clk, ready};

    sictock_seq dut (.osc(osc), .pd(pd), .clk(clk), .ready(ready));

    // BOOKKEEPING
    integer log_file;
    int releases = 0;
    int edges = 0;             // osc rising edges since the last release
    int total_edges = 0;
    int clk_changes = 0;       // since the last release
    int ready_changes = 0;
    int checks = 0;
    int failures = 0;
    bit finished = 1'b0;       // the schedule is over, and the simulation runs on unchecked
    realtime release_time = 0;
    realtime last_edge = -1;
    realtime last_pd_rise = 0;
    realtime first_edge_min = 1e12;
    realtime first_edge_max = 0;
    realtime period_min = 1e12;
    realtime period_max = 0;

    task automatic check(input bit condition, input string what);
        if (finished) return;
        checks++;
        if (!condition) begin
            failures++;
            $fdisplay(log_file, "fail: release %0d edge %0d at %0.3f us: %s (ready %b clk %b pd %b)",
                      releases, edges, $realtime / 1000.0, what, ready, clk, pd);
        end
    endtask

    function automatic logic clk_after(input int edge_count);
        return edge_count > 8 && (edge_count - 8) % 2 == 1;
    endfunction

    // EDGE CHECKS
    // The monitor counts an edge only while pd is low. At an edge coincident with the PD rise the
    // order of the two is a race, so that edge is judged by the reset state alone.
    always @(posedge osc) begin
        if (!pd) begin
            if (edges == 0) begin
                if ($realtime - release_time < first_edge_min) first_edge_min = $realtime - release_time;
                if ($realtime - release_time > first_edge_max) first_edge_max = $realtime - release_time;
            end else begin
                if ($realtime - last_edge < period_min) period_min = $realtime - last_edge;
                if ($realtime - last_edge > period_max) period_max = $realtime - last_edge;
            end
            edges++;
            total_edges++;
            last_edge = $realtime;
        end
        #(SETTLE);
        if (pd) begin
            check(ready === 1'b0 && clk === 1'b0, "READY and CLK low while PD is high");
        end else begin
            check(ready === (edges >= 8), "READY on exactly the eighth edge after the release");
            check(clk === clk_after(edges), "CLK low until READY, then osc divided by two");
            check(ready_changes == (edges >= 8 ? 1 : 0), "READY changes once, on the eighth edge");
            check(clk_changes == (edges > 8 ? edges - 8 : 0), "CLK changes once on every edge after READY");
        end
    end

    // CHANGE MONITORS
    // Every output change must fall on an osc edge, or on the PD rise.
    always @(clk) begin
        if (pd) begin
            check($realtime == last_pd_rise, "CLK moves only as PD rises");
        end else begin
            clk_changes++;
            check($realtime == last_edge, "CLK moves only on an osc edge");
        end
    end

    always @(ready) begin
        if (pd) begin
            check($realtime == last_pd_rise, "READY moves only as PD rises");
        end else begin
            ready_changes++;
            check($realtime == last_edge, "READY moves only on an osc edge");
        end
    end

    // STIMULUS
    task automatic release_pd();
        check(ready === 1'b0 && clk === 1'b0, "READY and CLK low at the release");
        edges = 0;
        clk_changes = 0;
        ready_changes = 0;
        releases++;
        release_time = $realtime;
        pd = 1'b0;
    endtask

    task automatic raise_pd();
        last_pd_rise = $realtime;
        pd = 1'b1;
        #(PD_WIDTH);
        release_pd();
    endtask

    task automatic wait_edges(input int count);
        wait (edges == count);
        #(2 * SETTLE);
    endtask

    task automatic pulse_mid_cycle(input int after_edges, input realtime delay);
        wait_edges(after_edges);
        #(delay - 2 * SETTLE);
        raise_pd();
    endtask

    // The PD rise is in the same time step as the osc edge.
    task automatic pulse_at_edge(input int edge_count);
        wait_edges(edge_count - 1);
        @(posedge osc);
        raise_pd();
    endtask

    initial begin
        log_file = $fopen("seq_cosim.log", "w");

        // The flops take their reset on the PD edge, as the restart rises with the supply.
        #1;
        last_pd_rise = $realtime;
        pd = 1'b1;
        #1 powered = 1'b1;
        #(FIRST_RELEASE);
        release_pd();
        pulse_mid_cycle(AFTER_READY, 30000);       // READY high, between edges
        pulse_mid_cycle(5, 20000);                 // while counting
        pulse_at_edge(AFTER_READY);                // READY high, at an edge
        pulse_at_edge(8);                          // at the edge that sets READY
        pulse_at_edge(9);                          // at the first CLK edge
        wait_edges(AFTER_READY);
        finished = 1'b1;
        $fdisplay(log_file, "done: releases %0d edges %0d checks %0d failures %0d", releases, total_edges, checks, failures);
        $fdisplay(log_file, "osc: first edge %0.3f to %0.3f us, period %0.3f to %0.3f us",
                  first_edge_min / 1000.0, first_edge_max / 1000.0, period_min / 1000.0, period_max / 1000.0);
        $fflush(log_file);
    end

endmodule
