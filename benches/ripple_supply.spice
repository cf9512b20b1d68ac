* ripple_supply
* The supply with the customer's digital in series, for the ripple decks: a 20 mVpp square of the given
* period with 5 ns edges, held at zero until the decks' second run. square_delay sets where in the square
* settle falls at 20 us. The default 0.8 us puts the fall 0.2 us after a rising edge, the worst of eight
* phases at every corner in a 0.6 ms channel run (+10 to +12 mV at out), and 0.3 us puts it 0.2 us after a
* falling edge (-5 to -6 mV).
.param period=1u square_delay=0.8u
.csparam period={period}
.csparam square_delay={square_delay}
vdd quiet 0 {vdd}
vsquare VDD quiet dc 0 pulse(0 0 0 5n 5n 1 2)

* solve the floating nodes' charge to well under a microvolt
* With the default reltol and vntol, Newton stops up to 1 uV off on the gates and 1 mV off on nodes near
* 1 V at each of the square's 2 million edges a second, and the site gates, gp and gn walk by up to
* 1 mV/ms with no current to carry them. trtol keeps the truncation limit where the defaults put it.
* pivrel=1 makes the solver pivot on the largest entry of each column: with KLU's default of 1e-3 the
* solve's round-off on the column at ff_hot exceeded vntol, and Newton took about 20 iterations a timepoint.
.option reltol=1e-5 vntol=1e-9 trtol=700 pivrel=1
