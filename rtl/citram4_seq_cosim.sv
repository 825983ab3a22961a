// Sequencer with one input and one output vector for ngspice d_cosim.

`timescale 1ns / 1ps

// The d_cosim instance lists each vector from its most significant bit, so
// the first node of the ngspice port list is clk and the first output is busy.
module citram4_seq_cosim (
    input  logic [24:0] pins_in,    // clk rst_n ready req we addr_in[3:0] din_in[15:0]
    output logic [28:0] pins_out    // busy dout_valid wl_rw_en wl_w_en ref_en sense_en sae write_en ref_preset addr[3:0] din[15:0]
);

    citram4_seq sequencer (
        .clk        (pins_in[24]),
        .rst_n      (pins_in[23]),
        .ready      (pins_in[22]),
        .req        (pins_in[21]),
        .we         (pins_in[20]),
        .addr_in    (pins_in[19:16]),
        .din_in     (pins_in[15:0]),
        .busy       (pins_out[28]),
        .dout_valid (pins_out[27]),
        .wl_rw_en   (pins_out[26]),
        .wl_w_en    (pins_out[25]),
        .ref_en     (pins_out[24]),
        .sense_en   (pins_out[23]),
        .sae        (pins_out[22]),
        .write_en   (pins_out[21]),
        .ref_preset (pins_out[20]),
        .addr       (pins_out[19:16]),
        .din        (pins_out[15:0])
    );

endmodule
