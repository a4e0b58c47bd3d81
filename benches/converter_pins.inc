* The whole macro, D and DONE pin drivers included, and a kit-cell load on every
* digital output, for the decks that judge the pins (convert, power). The
* including deck supplies the pins' sources.

xdut vin vref ibias clk start trim4 trim3 trim2 trim1 trim0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 selsar

* output loads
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
