// March program around the sequencer, co-simulated by the macro benches.

`timescale 1ns / 1ps

// One access a request: ACCESSES requests of the table below, back to back.
// Mode 0 (march): write the checkerboard to rows 0 to 15, read them, write the
// inverse, read them. Mode 1 (read): write the checkerboard to ROW once, then
// read it and its inverse row in turn.
module citram4_march_cosim #(
    parameter int MODE = 0,
    parameter int ACCESSES = 64
) (
    input  logic [2:0]  pins_in,    // clk rst_n ready
    output logic [28:0] pins_out    // busy dout_valid wl_rw_en wl_w_en ref_en sense_en sae write_en ref_preset addr[3:0] din[15:0]
);

    logic        clk, rst_n, ready;
    logic        req, we, busy;
    logic [3:0]  addr_in;
    logic [15:0] din_in;
    logic [6:0]  index;

    assign {clk, rst_n, ready} = pins_in;

    // REQUEST TABLE
    always_comb begin
        if (MODE == 0) begin
            we      = !index[4];
            addr_in = index[3:0];
            din_in  = (index[5] ^ index[0]) ? 16'h5555 : 16'haaaa;
        end else begin
            we      = (index < 2);
            addr_in = index[0] ? 4'd14 : 4'd15;
            din_in  = index[0] ? 16'h5555 : 16'haaaa;
        end
        req = (int'(index) < ACCESSES);
    end

    // A request is taken on the edge that ends a clock with busy low.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            index <= '0;
        else if (req && !busy)
            index <= index + 7'd1;

    // The sequencer through its own d_cosim wrapper, so the bench drives the
    // product's pin order.
    citram4_seq_cosim wrapper (
        .pins_in  ({clk, rst_n, ready, req, we, addr_in, din_in}),
        .pins_out (pins_out)
    );

    assign busy = pins_out[28];

endmodule
