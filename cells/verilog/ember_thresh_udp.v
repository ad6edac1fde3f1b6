// Hold element of every state-holding gate: Q rises on SET, falls on RESET and holds while both are low.
primitive ember_thresh_hold (Q, SET, RESET);
  output Q;
  input SET, RESET;
  reg Q;

  table
  // SET RESET : Q : Q+
      1    0   : ? : 1;
      0    1   : ? : 0;
      0    0   : ? : -;
      x    0   : 1 : 1;
      0    x   : 0 : 0;
  endtable
endprimitive
