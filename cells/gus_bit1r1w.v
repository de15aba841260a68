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

    // stored value after known levels
    function written(input wordline, data, data_b, current);
        if (!wordline || data && data_b)
            written = current;
        else if (data != data_b)
            written = data;
        else
            written = 1'bx;
    endfunction

    function could_be(input level, value);
        could_be = level === value || level !== 1'b0 && level !== 1'b1;
    endfunction

    // An unknown input (x or z) takes both levels, and the stored value becomes x wherever two resolutions differ.
    function resolved(input wordline, data, data_b, current);
        integer code;
        reg [2:0] levels;
        reg value, seen;
        begin
            seen = 1'b0;
            resolved = 1'bx;
            for (code = 0; code < 8; code = code + 1) begin
                levels = code[2:0];
                if (could_be(wordline, levels[2]) && could_be(data, levels[1]) && could_be(data_b, levels[0])) begin
                    value = written(levels[2], levels[1], levels[0], current);
                    resolved = !seen || value === resolved ? value : 1'bx;
                    seen = 1'b1;
                end
            end
        end
    endfunction

    always @(WWL or WBL or WBL_B)
        stored <= resolved(WWL, WBL, WBL_B, stored);

    assign RBL   = RWL ?  stored : 1'bz;
    assign RBL_B = RWL ? !stored : 1'bz;
endmodule
