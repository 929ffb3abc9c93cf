* ============================================================================
* trim_sources.inc    TRIM pins driven from the .param trim_code
* ============================================================================
* Included after trim_code is set, by kept_trim.inc and ceil_trim.inc.
vtrim0 trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim3 trim3 0 {vdd * floor(trim_code / 8)}
