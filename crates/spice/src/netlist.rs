// ==============================================================================
// netlist.rs  subcircuit lines of a SPICE netlist
// ==============================================================================

/// Ports of a netlist's .subckt line for `cell`.
pub fn subckt_ports(text: &str, cell: &str) -> Result<Vec<String>, String> {
    text.lines()
        .map(|l| l.split_whitespace().collect::<Vec<_>>())
        .find(|w| w.len() > 2 && w[0].eq_ignore_ascii_case(".subckt") && w[1] == cell)
        .map(|w| w[2..].iter().map(|s| s.to_string()).collect())
        .ok_or_else(|| format!("no .subckt {cell}"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ports_are_read_and_a_missing_cell_fails() {
        let netlist = "* x\n.subckt crt_ce2_x1 A B Y VDD VSS\nX0 Y x VDD VDD sg13_lv_pmos\n.ends\n";
        assert_eq!(subckt_ports(netlist, "crt_ce2_x1").unwrap(), ["A", "B", "Y", "VDD", "VSS"]);
        assert!(subckt_ports(netlist, "crt_rdz_x2").is_err());
    }
}
