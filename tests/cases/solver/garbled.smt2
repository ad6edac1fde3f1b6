(declare-const mirror Int)
(declare-const width_sites Int)
(assert (! (>= (+ width_sites mirror
(minimize width_sites)
