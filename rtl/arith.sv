// ============================================================================
// arith.sv  one more and one less without an adder
// ============================================================================

// Synthesis maps every + and - to a ripple of adder cells and merges an
// increment and a decrement that feed one mux into one adder, which puts the
// select ahead of the carry. These functions are plain gates, so the carry
// becomes a prefix tree and each result stays apart.

package arith;

    function automatic logic [15:0] plus_one(input logic [15:0] value);
        logic [15:0] result;
        logic        carry;
        carry = 1'b1;
        for (int i = 0; i < 16; i++) begin
            result[i] = value[i] ^ carry;
            carry     = carry & value[i];
        end
        return result;
    endfunction

    function automatic logic [15:0] minus_one(input logic [15:0] value);
        logic [15:0] result;
        logic        borrow;
        borrow = 1'b1;
        for (int i = 0; i < 16; i++) begin
            result[i] = value[i] ^ borrow;
            borrow    = borrow & ~value[i];
        end
        return result;
    endfunction

endpackage
