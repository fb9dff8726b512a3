// A testbench that does not compile: a declaration without its semicolon.
module models_syntax_error;
    reg value
    initial value = 0;
endmodule
