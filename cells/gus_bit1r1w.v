// gus_bit1r1w: DICE bit cell with one write port and one differential read port.
// The cell is a latch that is transparent while WWL is high and takes WBL, with WBL_B as its complement.
// While RWL is high the cell pulls RBL low for a stored 0 and RBL_B low for a stored 1, and the read mux's
// cross-coupled pMOS pair pulls the other bitline high, so RBL reads the stored value and RBL_B its complement.
// The model includes that pair, as the sign-off fixture does. Parked bitlines (both high) write nothing,
// and both low is undefined.

module gus_bit1r1w (WWL, RWL, WBL, WBL_B, RBL, RBL_B, VDD, VSS);
    input WWL, RWL, WBL, WBL_B;
    output RBL, RBL_B;
    inout VDD, VSS;

    // The DICE has no power-up state, so the model starts at 0 and the sign-off start value must match it.
    reg stored = 1'b0;

    always @*
        if (WWL && WBL != WBL_B)
            stored <= WBL;
        else if (WWL && !WBL)
            stored <= 1'bx;

    assign RBL   = RWL ?  stored : 1'bz;
    assign RBL_B = RWL ? !stored : 1'bz;
endmodule
