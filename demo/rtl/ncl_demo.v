// Four-stage Muller pipeline of ember-thresh cells, with a buffered input request.
module ncl_demo (req_in, ack_out, req_out, ack_in);
  input req_in;   // four-phase request from the source
  output ack_out; // acknowledge to the source, the first stage's state
  output req_out; // request to the sink, the last stage's state
  input ack_in;   // acknowledge from the sink

  wire r0, c2, c3, n2, n3, n4, na;

  BUF_X2 u_req (.A(req_in), .Y(r0));

  // STAGES
  TH22_X1 u_c1 (.A(r0), .B(n2), .Y(ack_out));
  TH22_X1 u_c2 (.A(ack_out), .B(n3), .Y(c2));
  TH22_X1 u_c3 (.A(c2), .B(n4), .Y(c3));
  // The last stage is inverted, so its output is already the enable of stage 3.
  TH22N_X1 u_c4 (.A(c3), .B(na), .Y(n4));

  // ENABLES
  INV_X1 u_n2 (.A(c2), .Y(n2));
  INV_X1 u_n3 (.A(c3), .Y(n3));
  INV_X1 u_na (.A(ack_in), .Y(na));
  INV_X1 u_out (.A(n4), .Y(req_out));
endmodule
