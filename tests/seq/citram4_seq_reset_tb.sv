`timescale 1ns / 1ps

module citram4_seq_reset_tb;

    localparam real HALF_PERIOD = 2.5;
    localparam int  OUTPUT_BITS = 29;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        req, we, ready;
    logic [3:0]  addr_in;
    logic [15:0] din_in;

    logic        busy, dout_valid;
    logic [3:0]  addr;
    logic [15:0] din;
    logic        wl_rw_en, wl_w_en, ref_en, sense_en, sae, write_en, ref_preset;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] ever_unknown = '0;
    logic                   watching = 1'b0;
    int                     samples = 0;

    citram4_seq dut (.*);

    assign outputs = {busy, dout_valid, wl_rw_en, wl_w_en, ref_en, sense_en,
                      sae, write_en, ref_preset, addr, din};

    always #HALF_PERIOD clk = ~clk;

    // UNKNOWN BITS
    // Checked on both clock edges, so a value that is only briefly unknown
    // after an edge is seen on the following one.
    task automatic sample_outputs;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if ($isunknown(outputs[i])) ever_unknown[i] = 1'b1;
        samples++;
    endtask

    always @(clk) if (watching) sample_outputs();

    // STIMULUS
    // Every input is unknown until reset is asserted, and the data inputs
    // stay unknown whenever no request is made.
    initial begin
        req     = 1'bx;
        we      = 1'bx;
        ready   = 1'bx;
        addr_in = 'x;
        din_in  = 'x;

        #1.2 rst_n = 1'b0;
        #0.1 watching = 1'b1;
        sample_outputs();
        req   = 1'b0;
        ready = 1'b0;

        #20 rst_n = 1'b1;
        #31.3 ready = 1'b1;

        repeat (8) @(posedge clk);
        @(negedge clk);
        req = 1'b1; we = 1'b1; addr_in = 4'd6; din_in = 16'h3c3c;
        @(negedge clk);
        req = 1'b0; we = 1'bx; addr_in = 'x; din_in = 'x;
        repeat (10) @(negedge clk);
        req = 1'b1; we = 1'b0; addr_in = 4'd6;
        @(negedge clk);
        req = 1'b0; we = 1'bx; addr_in = 'x;
        repeat (12) @(negedge clk);

        // assert reset again in the middle of an access
        req = 1'b1; we = 1'b0; addr_in = 4'd2;
        repeat (3) @(negedge clk);
        req = 1'b0; we = 1'bx; addr_in = 'x;
        #1.7 rst_n = 1'b0;
        #0.1 sample_outputs();
        #9 rst_n = 1'b1;
        repeat (6) @(negedge clk);

        $display("samples taken: %0d", samples);
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        if (ever_unknown != '0) $display("unknown output bits: %b", ever_unknown);
        $finish;
    end

endmodule
