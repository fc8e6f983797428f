* ============================================================================
* trim_bits.spice  static TRIM[3:0] from the parameter trim
* ============================================================================
* Expects the node vdd and the parameters trim and vdd_logic from the deck.

vtrim3  trim3 0 {vdd_logic*(floor(trim/8)-2*floor(trim/16))}
vtrim2  trim2 0 {vdd_logic*(floor(trim/4)-2*floor(trim/8))}
vtrim1  trim1 0 {vdd_logic*(floor(trim/2)-2*floor(trim/4))}
vtrim0  trim0 0 {vdd_logic*(floor(trim)-2*floor(trim/2))}
