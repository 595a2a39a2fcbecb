// Foretune lookup reset test

`timescale 1ns / 1ps

module foretune_lookup_reset_tb;

    localparam real PERIOD = 62.5;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [6:0] t;
    logic       strobe;
    logic       wr_en;
    logic [4:0] wr_addr;
    logic [5:0] wr_data;
    logic [5:0] code;

    int unknown_bits = 0;
    int checks = 0;

    foretune_lookup dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Count unknown code bits, and stop on a known code other than 32
    task automatic check_code(input string stage);
        int unknown_here = 0;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if ($isunknown(code[bit_index]))
                unknown_here++;
        checks++;
        unknown_bits += unknown_here;
        $display("check %0d, %s: code %b, %0d unknown bits", checks, stage, code, unknown_here);
        if (unknown_here == 0 && code !== 6'd32)
            $fatal(1, "code reads %0d instead of 32 (%s)", code, stage);
    endtask

    initial begin
        // Power up with every input undriven, then assert reset
        {rst_n, t, strobe, wr_en, wr_addr, wr_data} = 'x;
        #(PERIOD / 5);
        rst_n = 1'b0;
        #1;
        check_code("reset asserted, clock edge not yet seen");
        repeat (3) @(posedge clk);
        #1;
        check_code("reset asserted, after three clock edges");

        // Release reset between edges with the write port idle
        @(negedge clk);
        rst_n  = 1'b1;
        wr_en  = 1'b0;
        strobe = 1'b0;
        @(negedge clk);
        check_code("reset released");

        // Strobe across the temperature range with no entry written
        for (int step = 0; step < 8; step++) begin
            t      = 7'(step * 18 + 1);
            strobe = 1'b1;
            @(negedge clk);
            strobe = 1'b0;
            @(negedge clk);
            check_code($sformatf("strobe at t = %0d", t));
        end

        $display("%0d checks of 6 bits done", checks);
        $display("unknown_outputs = %0d", unknown_bits);
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #(PERIOD * 200);
        $fatal(1, "watchdog expired");
    end

endmodule
