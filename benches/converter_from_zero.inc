* Pins of the whole converter from zero, shared by the convert and idle decks:
* supplies rising in 1 us, the static trim pins (deck parameter trim), the
* converter, and a kit-cell load on every digital output. The deck adds VIN,
* CLK and START.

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

xdut vin vref ibias clk start trim4 trim3 trim2 trim1 trim0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 selsar

* a kit-cell load on every digital output
xl9 l9 d9 vdd 0 sg13g2_buf_1
xl8 l8 d8 vdd 0 sg13g2_buf_1
xl7 l7 d7 vdd 0 sg13g2_buf_1
xl6 l6 d6 vdd 0 sg13g2_buf_1
xl5 l5 d5 vdd 0 sg13g2_buf_1
xl4 l4 d4 vdd 0 sg13g2_buf_1
xl3 l3 d3 vdd 0 sg13g2_buf_1
xl2 l2 d2 vdd 0 sg13g2_buf_1
xl1 l1 d1 vdd 0 sg13g2_buf_1
xl0 l0 d0 vdd 0 sg13g2_buf_1
xldone ldone done vdd 0 sg13g2_buf_1
