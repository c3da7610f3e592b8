# ngspice measures in the clock benches

Three measure problems cost reruns of the buf bench.

A .meas with trig and targ would not accept a vector name or an expression after val= (for example val=vh or val=0.2*vdd); ngspice reports "bad syntax". The benches use one `meas ... when v(x)=vh` for each edge and take differences with let.

A vector named `or` cannot be used in a let expression, since `or` is an operator. Measure names are now inr, outr and so on.

`let vh = vdd/2` in a control block takes the node vector v(vdd), so vh and every figure built from it became a time series, and print wrote tables instead of `name = value` lines. The benches take one sample, `let vsup = v(vdd)[1]`, and build thresholds from it.
