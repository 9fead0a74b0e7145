* Time step of the pulse: the edges of these sources are breakpoints, and they drive nothing else.
* Every 0.25 ns from 1 ns before the charge to 60 ns after it, and every 40 ps from 8 to 13 ns
* after it, where the peak is read; the transient may step up to 1 ns elsewhere. Uniform 0.25 ns
* steps read the peak 0.06% high at tt; these read it within 0.01% of 0.05 ns steps.
vpulse pulsestep 0 pulse(0 1 {t0 - 1n} 0.25n 0.25n 0.25n 0.75n 82)
rpulse pulsestep 0 1k
vpeak peak 0 pulse(0 1 {t0 + 8n} 40p 40p 40p 120p 42)
rpeak peak 0 1k
