// Wake-up sequencer of the IF channel. PD resets everything; its release is
// synchronised by two flip-flops, which then open a clock gate for a 7-bit
// counter. The counter's carry raises READY after 128 gated cycles and closes
// the gate again, so the logic is static once the channel is ready. DATA is
// the slicer output gated by READY, and TRIM is decoded one-hot for the
// master's tap muxes.
module ifc_seq (
    input  logic        pd,
    input  logic        clk,
    input  logic        slice,
    input  logic [3:0]  trim,
    output logic [15:0] sel,
    output logic        data,
    output logic        ready
);

    // PD release synchroniser
    logic [1:0] release_sync;
    always_ff @(posedge clk or posedge pd)
        if (pd) release_sync <= 2'b00;
        else    release_sync <= {release_sync[0], 1'b1};

    // Clock gate, opened only after the synchroniser has released
    logic run, gate_clk, gated_clk;
    assign run = release_sync[1] & ~ready;

    // The gate's latch has no reset. Its clock is held low in power-down, so
    // the latch is open there and holds run = 0 even when CLK stays high.
    assign gate_clk = clk & ~pd;

`ifdef IFC_KIT_CELLS
    // The kit's gate drives the counter's clock with clean edges. A small
    // AND from synthesis left a hold race in the counter at transistor level.
    sky130_fd_sc_hd__dlclkp_4 clock_gate (.CLK(gate_clk), .GATE(run), .GCLK(gated_clk));
`else
    logic gate_enable;
    always_latch
        if (!gate_clk) gate_enable = run;

    assign gated_clk = gate_clk & gate_enable;
`endif

    // Settling counter, READY is its carry
    logic [6:0] count;
    always_ff @(posedge gated_clk or posedge pd)
        if (pd) {ready, count} <= 8'd0;
        else    {ready, count} <= {ready, count} + 8'd1;

    assign data = slice & ready;

    // Trim decoder, code 0 selects the lowest f0
    always_comb begin
        sel = 16'd0;
        sel[trim] = 1'b1;
    end

endmodule
