* static trim pins at code trim (deck parameter)
vtrim4 trim4 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
vtrim3 trim3 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
vtrim2 trim2 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
vtrim1 trim1 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim - 2*floor(trim/2))}
