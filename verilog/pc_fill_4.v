module pc_fill_4;
endmodule
