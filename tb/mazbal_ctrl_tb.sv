`timescale 1ns / 1ps

module mazbal_ctrl_tb #(
    // a gate-level netlist's bank bits follow the edge by its cell delays
    parameter real EDGE_WINDOW = 0.0
);

    localparam real PERIOD = 10.0;
    localparam int RANDOM_CYCLES = 4000;
    localparam int RESET_EVERY = 700;

    logic clk = 1'b0;
    logic rst_n;
    logic load;
    logic [3:0] kcode;
    logic [7:0] rcode;
    logic [6:0] ccode;

    logic [3:0] c1code;
    logic [3:0] c2code;
    logic [7:0] rcode_q;
    logic [6:0] ccode_q;

    logic [3:0] model_n1;
    logic [3:0] model_n2;
    logic [7:0] model_r;
    logic [6:0] model_c;

    integer seed = 1729;
    int checks = 0;
    int failures = 0;
    int x_outputs = 0;
    realtime last_clock_edge = -1.0;
    realtime last_reset_edge = -1.0;

    mazbal_ctrl dut (
        .CLK(clk),
        .RST_N(rst_n),
        .LOAD(load),
        .KCODE(kcode),
        .RCODE(rcode),
        .CCODE(ccode),
        .C1CODE(c1code),
        .C2CODE(c2code),
        .RCODE_Q(rcode_q),
        .CCODE_Q(ccode_q)
    );

    always #(PERIOD / 2) clk = ~clk;

    // reference model
    always @(posedge clk or negedge rst_n) begin
        if (rst_n !== 1'b1) begin
            model_n2 = 4'd8;
            model_n1 = 4'd8;
            model_r = 8'd128;
            model_c = 7'd64;
        end else if (load === 1'b1) begin
            model_n2 = (kcode == 0) ? 4'd1 : kcode;
            model_n1 = 5'd16 - model_n2;
            model_r = rcode;
            model_c = ccode;
        end
    end

    // every bank bit moves on a clock edge or on reset
    always @(posedge clk) last_clock_edge = $realtime;
    always @(negedge rst_n) last_reset_edge = $realtime;

    always @(c1code or c2code or rcode_q or ccode_q) begin
        if ($realtime > EDGE_WINDOW && $realtime - last_clock_edge > EDGE_WINDOW && $realtime - last_reset_edge > EDGE_WINDOW)
            fail($sformatf("bank bits moved off a clock edge (c1 %b c2 %b r %b c %b)", c1code, c2code, rcode_q, ccode_q));
    end

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0.1f ns: %s", $realtime, what);
    endtask

    task automatic check_model(input string step);
        checks++;
        if (c1code !== model_n1 || c2code !== model_n2 || rcode_q !== model_r || ccode_q !== model_c)
            fail($sformatf("%s: c1 %h c2 %h r %h c %h, model c1 %h c2 %h r %h c %h", step,
                c1code, c2code, rcode_q, ccode_q, model_n1, model_n2, model_r, model_c));
    endtask

    task automatic count_unknown(input string step);
        int unknown;
        logic [22:0] bits;
        bits = {c1code, c2code, rcode_q, ccode_q};
        unknown = 0;
        for (int i = 0; i < 23; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
                unknown++;
        checks++;
        if (unknown > 0) begin
            x_outputs += unknown;
            fail($sformatf("%s: %0d bank bits unknown (%b)", step, unknown, bits));
        end
    endtask

    task automatic drive(input logic strobe, input logic [3:0] k, input logic [7:0] r, input logic [6:0] c);
        load = strobe;
        kcode = k;
        rcode = r;
        ccode = c;
    endtask

    task automatic drive_random(input logic strobe);
        drive(strobe, $random(seed), $random(seed), $random(seed));
    endtask

    // inputs move on the falling edge and outputs are checked just before it
    task automatic cycle(input string step);
        @(posedge clk);
        #(PERIOD / 2 - 0.1);
        check_model(step);
        @(negedge clk);
    endtask

    initial begin
        // power-up with every input unknown
        rst_n = 1'b0;
        drive(1'bx, 4'bx, 8'bx, 7'bx);
        #(PERIOD * 0.3);
        count_unknown("reset before any clock");
        check_model("reset before any clock");
        @(negedge clk);
        repeat (3) begin
            cycle("reset held with inputs unknown");
            count_unknown("reset held with inputs unknown");
        end

        // release with the strobe low and the codes still unknown
        load = 1'b0;
        rst_n = 1'b1;
        repeat (3) begin
            cycle("strobe low after reset");
            count_unknown("strobe low after reset");
        end

        // every k code
        for (int k = 0; k < 16; k++) begin
            drive(1'b1, k[3:0], $random(seed), $random(seed));
            cycle($sformatf("KCODE %0d", k));
            checks++;
            if (c2code !== ((k == 0) ? 4'd1 : k[3:0]))
                fail($sformatf("KCODE %0d gives n2 = %0d", k, c2code));
            checks++;
            if (c1code + c2code != 16 || c1code < 1 || c1code > 15 || c2code < 1 || c2code > 15)
                fail($sformatf("KCODE %0d gives n1 = %0d and n2 = %0d", k, c1code, c2code));
        end

        // codes move with the strobe low, then one load
        drive(1'b1, 4'd3, 8'h5a, 7'h25);
        cycle("load before hold");
        for (int i = 0; i < 64; i++) begin
            drive_random(1'b0);
            cycle("hold with strobe low");
            checks++;
            if ({c1code, c2code, rcode_q, ccode_q} !== {4'd13, 4'd3, 8'h5a, 7'h25})
                fail("bank bits moved with the strobe low");
        end
        drive(1'b1, 4'd15, 8'hff, 7'h7f);
        cycle("load of the top codes");
        drive(1'b1, 4'd0, 8'h00, 7'h00);
        cycle("load of the bottom codes");

        // random traffic with reset pulses inside it
        for (int i = 1; i <= RANDOM_CYCLES; i++) begin
            drive_random($random(seed));
            if (i % RESET_EVERY == 0) begin
                @(posedge clk);
                #(PERIOD * 0.3);
                rst_n = 1'b0;
                drive(1'b1, 4'd15, 8'hff, 7'h7f);
                #(PERIOD * 0.1);
                check_model("reset inside traffic");
                count_unknown("reset inside traffic");
                checks++;
                if ({c1code, c2code, rcode_q, ccode_q} !== {4'd8, 4'd8, 8'h80, 7'h40})
                    fail("reset inside traffic did not give k = 1 and mid-scale codes");
                @(negedge clk);
                cycle("reset held with strobe high");
                rst_n = 1'b1;
            end
            cycle("random traffic");
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("x_outputs = %0d", x_outputs);
        $display("done");
        $finish;
    end

    // a hung bench must end rather than print a count
    initial begin
        #(PERIOD * (RANDOM_CYCLES + 1000));
        $display("FAIL testbench did not finish");
        $fatal(1);
    end

endmodule
