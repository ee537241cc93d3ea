module pc_fill_2;
endmodule
