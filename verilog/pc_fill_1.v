module pc_fill_1;
endmodule
