"""paced-ladder: numpy measurements for the benches (transition steps and DNL, the best-fit line,
coherent-FFT SNDR), after specification.md, section 3 (Bench conditions)."""
