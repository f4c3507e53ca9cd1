* Loop gain at each OUT level of the deck's list, by voltage and current injection at the probe
.include loop.inc

* COL's DC path: a bounded servo through 100 MOhm holds OUT at its target against the pair's
* gate leakage. Its slope of 10 adds 1e-7 S beside Cf, under 1 % of Cf's admittance above 3 MHz.
Eservo srv 0 vol='vcm + 0.2*tanh(50*(v(out) - target))'
RDC srv col 100meg
* Newton finds this high-gain loop's operating point at slow_cold only with a shunt of
* 1 TOhm on every node, ten thousand times above COL's DC path.
.option rshunt=1e12
.nodeset v(out)={target} v(col)={vcm}

.include loop_margin.inc
