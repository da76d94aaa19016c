module mux_path (A0, A1, S, X);
  input A0, A1, S;
  output X;
  etchar_test_mux2 mux (.A0(A0), .A1(A1), .S(S), .X(X));
endmodule
