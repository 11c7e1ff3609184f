// Reset test: unknown outputs of test_controller in and after reset

`timescale 1ns / 1ps

module logic_reset_tb;

    logic clk = 1'b0;
    logic rst_n;
    logic test_mode;
    logic comp;
    logic kick, sdo, sdo_valid, done;

    test_controller dut (
        .clk(clk), .rst_n(rst_n), .test_mode(test_mode), .comp(comp),
        .kick(kick), .sdo(sdo), .sdo_valid(sdo_valid), .done(done)
    );

    always #500 clk = ~clk;

    int unknown_outputs = 0;
    int samples = 0;

    // Each output that is X or Z at a sample counts once.
    task automatic sample(string phase);
        logic [3:0] outputs;
        outputs = {kick, sdo, sdo_valid, done};
        samples++;
        foreach (outputs[i]) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown_outputs++;
                $display("  unknown output in %s at %0t ns: kick=%b sdo=%b sdo_valid=%b done=%b",
                         phase, $time, kick, sdo, sdo_valid, done);
            end
        end
    endtask

    // outputs 10 ns after each of the next edges
    task automatic sample_cycles(int cycles, string phase);
        repeat (cycles) begin
            @(posedge clk);
            #10;
            sample(phase);
        end
    endtask

    // Reset is asserted and released between edges, and the inputs hold
    // their values from before the reset until the end of the phase.
    task automatic reset_phase(logic mode, logic comparator, int in_reset, int after, string phase);
        test_mode = mode;
        comp = comparator;
        #237;
        rst_n = 1'b0;
        #1;
        sample({phase, ", reset edge"});
        sample_cycles(in_reset, {phase, ", in reset"});
        #200;
        rst_n = 1'b1;
        sample_cycles(after, {phase, ", after release"});
    endtask

    initial begin
        // power-up, before any reset
        rst_n = 1'b1;
        test_mode = 1'b0;
        comp = 1'b0;
        #100;

        reset_phase(1'b0, 1'b0, 8, 40, "inputs low");
        reset_phase(1'b1, 1'b0, 8, 600, "test_mode high, comp low");
        reset_phase(1'b1, 1'b1, 8, 600, "test_mode and comp high");
        reset_phase(1'b0, 1'b1, 8, 40, "comp high");

        // a reset that lands while counting
        test_mode = 1'b1;
        fork
            begin
                repeat (300) begin
                    #3217 comp = ~comp;
                end
            end
            sample_cycles(120, "counting");
        join_any
        disable fork;
        reset_phase(1'b1, comp, 8, 600, "reset while counting");

        // unknown inputs are held off by the reset
        test_mode = 1'bx;
        comp = 1'bx;
        #237;
        rst_n = 1'b0;
        #1;
        sample("unknown inputs, reset edge");
        sample_cycles(8, "unknown inputs, in reset");

        $display("%0d samples of 4 outputs", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

    initial begin
        #(10.0e6);
        $display("bench timed out");
        $fatal(1);
    end

endmodule
