module rails_test ();
endmodule
