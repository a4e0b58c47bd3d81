* The converter without its D and DONE pin drivers, for decks that judge codes or
* analog nodes: d9 to d0 and done are the controller's own outputs. The including
* deck supplies the pins' sources.

xdut vin vref ibias clk start trim4 trim3 trim2 trim1 trim0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 selsar_converter
