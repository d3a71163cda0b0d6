// Reset test of the sequencer: every register starts unknown, and no output may be x or z after PD
//
//   clk_low          CLK static low from 1 ns
//   clk_high         CLK static high from 1 ns
//   clk_running      CLK toggling from 1 ns until PD rises, then static
//   clk_through_pd   CLK toggling until 4 cycles after PD rises, then static
//                    (the pin table wants CLK static while PD is high; this
//                    copy shows that the reset holds against a late stop)
//
// After PD falls at 1010 ns CLK runs in every copy. The check points are
// 10 ns and 600 ns after PD rises, and 2, 5 and 140 CLK cycles after PD
// falls, the last with READY high.
//
// The last line is `unknown_outputs = N`, the output bits found at x or z
// over all check points, and each such bit prints a line UNKNOWN. If the
// registers were not unknown at the start, the test cannot show anything:
// it says so and prints no count.
//
// Compile the RTL alone, or the gate netlist with the kit's cell models
// (-DFUNCTIONAL -DUNIT_DELAY=#1), whose flip-flops start at x.
`timescale 1ns / 1ps

module ifc_seq_reset_tb;

    localparam real T = 62.5;
    localparam real HALF = T / 2;
    localparam real PD_RISE = 300.0;
    localparam real PD_FALL = 1010.0;
    localparam int SCENARIOS = 4;

    int unknown_outputs = 0;
    int bits_checked = 0;
    int not_unknown_at_start = 0;

    function automatic string scenario_name(input int s);
        case (s)
            0: scenario_name = "clk_low";
            1: scenario_name = "clk_high";
            2: scenario_name = "clk_running";
            default: scenario_name = "clk_through_pd";
        endcase
    endfunction

    function automatic bit known(input logic bit_value);
        known = bit_value === 1'b0 || bit_value === 1'b1;
    endfunction

    for (genvar s = 0; s < SCENARIOS; s++) begin : scenario
        logic pd, clk, slice;
        logic [3:0] trim;
        wire [15:0] sel;
        wire data, ready;
        bit run_clk = 0;

        ifc_seq dut (.pd(pd), .clk(clk), .slice(slice), .trim(trim), .sel(sel), .data(data),
                     .ready(ready));

        always #(HALF) if (run_clk) clk = ~clk;

        task automatic check_point(input string point);
            string where;
            where = $sformatf("%s, %s", scenario_name(s), point);
            for (int k = 0; k < 16; k++) begin
                bits_checked++;
                if (!known(sel[k])) begin
                    unknown_outputs++;
                    $display("UNKNOWN %s: sel[%0d] is %b", where, k, sel[k]);
                end
            end
            bits_checked += 2;
            if (!known(data)) begin
                unknown_outputs++;
                $display("UNKNOWN %s: data is %b", where, data);
            end
            if (!known(ready)) begin
                unknown_outputs++;
                $display("UNKNOWN %s: ready is %b", where, ready);
            end
            // inner nets are reported, not counted
            if (^{dut.count, dut.release_sync, dut.gated_clk} === 1'bx)
                $display("note %s: count %b, release_sync %b, gated clock %b", where, dut.count,
                         dut.release_sync, dut.gated_clk);
        endtask

        initial begin
            #0.5;
            if (^dut.count !== 1'bx || ^dut.release_sync !== 1'bx || known(ready)) begin
                not_unknown_at_start++;
                $display("%s: registers not unknown at the start (count %b, release_sync %b, ready %b)",
                         scenario_name(s), dut.count, dut.release_sync, ready);
            end
            #0.5;
            trim = 4'((5 * s + 3) % 16);
            slice = 1'b1;
            clk = s == 1;
            run_clk = s >= 2;
            #(PD_RISE - 1.0);
            pd = 1'b1;
            if (s == 2) run_clk = 0;
            if (s == 3) #(4 * T) run_clk = 0;
        end

        initial begin
            #(PD_RISE + 10.0) check_point("PD high 10 ns");
            #(590.0) check_point("PD high 600 ns");
            #(PD_FALL - PD_RISE - 600.0);
            pd = 1'b0;
            run_clk = 1;
            #(2 * T) check_point("2 CLK cycles after PD falls");
            #(3 * T) check_point("5 CLK cycles after PD falls");
            #(135 * T) check_point("140 CLK cycles after PD falls");
            if (ready !== 1'b1) begin
                $display("note %s: READY not high 140 CLK cycles after PD falls", scenario_name(s));
            end
        end
    end

    initial begin
        #(PD_FALL + 141 * T);
        $display("%0d output bits checked in %0d copies", bits_checked, SCENARIOS);
        if (not_unknown_at_start > 0)
            $display("reset test void: %0d copies did not start from unknown registers",
                     not_unknown_at_start);
        else
            $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
