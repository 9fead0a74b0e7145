* Time step near the peak: the edges of this source are breakpoints every 40 ps from 8 to 13 ns
* after the charge arrives, where the peak is read; it drives nothing else.
vpeak peak 0 pulse(0 1 {t0 + 8n} 40p 40p 40p 120p 42)
rpeak peak 0 1k
