# A '*' comment beside a device line breaks ngspice

**Seen:** a test deck with `R1 a 0 1k   * comment` stopped with "Error on line 2".

**Cause:** in ngspice `*` starts a comment only at the start of a line. Beside a device, the words
after it are read as more parameters.

**Fix:** the reason beside each device is written after `$` (ngspice's in-line comment:
`XM1 ... pd=1u   $ reason`).
