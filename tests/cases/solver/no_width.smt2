(declare-const mirror Int)
(declare-const span Int)
(assert (! (>= (+ span mirror) 2) :named width.0))
(minimize span)
