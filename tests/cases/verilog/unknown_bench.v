// Bench of the bit cell's model under one unknown write input, set by plusargs
`timescale 1ns / 1ps
module bench;
    reg WWL = 0, RWL = 0, WBL = 1, WBL_B = 1;
    reg first, wordline, data, data_b;
    wire RBL, RBL_B;

    gus_bit1r1w dut (.WWL(WWL), .RWL(RWL), .WBL(WBL), .WBL_B(WBL_B), .RBL(RBL), .RBL_B(RBL_B));

    initial begin
        if (!($value$plusargs("first=%b", first) && $value$plusargs("wwl=%b", wordline)
              && $value$plusargs("wbl=%b", data) && $value$plusargs("wbl_b=%b", data_b))) begin
            $fatal(1, "bench: +first, +wwl, +wbl and +wbl_b are all needed");
        end

        // known write, then parked bitlines
        #5 WBL = first; WBL_B = !first;
        #5 WWL = 1;
        #5 WWL = 0;
        #5 WBL = 1; WBL_B = 1;
        #5 $display("written %b", dut.stored);

        // the case: WWL at its first level, then low, with the case's bitlines held
        WBL = data; WBL_B = data_b;
        #5 WWL = wordline;
        $display("case WWL %b WBL %b WBL_B %b", WWL, WBL, WBL_B);
        #5 WWL = 0;
        #5 RWL = 1;
        #5 $display("stored %b RBL %b RBL_B %b", dut.stored, RBL, RBL_B);
        $finish;
    end
endmodule
