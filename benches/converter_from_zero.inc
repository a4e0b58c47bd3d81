* Pins of the whole converter from zero, shared by the convert and idle decks:
* supplies rising in 1 us and the static trim pins (deck parameter trim). The
* deck adds VIN, CLK, START and the converter itself.

* supplies from zero
vdd vdd 0 pwl(0 0 1u {vdd})
vref_src vref_src 0 pwl(0 0 1u {vref})
rvref vref_src vref 50
iibias 0 ibias pwl(0 0 1u 1u)

* static trim pins, rising with the supply
vtrim4 trim4 0 pwl(0 0 1u {vdd*(floor(trim/16) - 2*floor(trim/32))})
vtrim3 trim3 0 pwl(0 0 1u {vdd*(floor(trim/8) - 2*floor(trim/16))})
vtrim2 trim2 0 pwl(0 0 1u {vdd*(floor(trim/4) - 2*floor(trim/8))})
vtrim1 trim1 0 pwl(0 0 1u {vdd*(floor(trim/2) - 2*floor(trim/4))})
vtrim0 trim0 0 pwl(0 0 1u {vdd*(trim - 2*floor(trim/2))})

