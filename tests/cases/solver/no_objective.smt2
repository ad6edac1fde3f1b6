(declare-const mirror Int)
(declare-const width_sites Int)
(assert (! (>= (+ width_sites mirror) 2) :named width.0))
