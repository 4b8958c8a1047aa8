* Preamplifier surroundings at steady supplies

vdd vdd 0 {vdd}
vrefs vref 0 {vref}
iref vdd iref {iref}
iptat vdd iptat {iptat}

.include preamp_load.inc
