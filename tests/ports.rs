use doorport_tiler::generator::port_mismatches;
use doorport_tiler::layout::Library;
use doorport_tiler::netlist::Netlist;
use doorport_tiler::primitives::guard_ring;
use doorport_tiler::regfile;

#[test]
fn every_cell_pins_its_schematic_ports() {
    let cells: Vec<_> = regfile::cells().into_iter().chain(guard_ring::example_cells()).collect();
    assert!(!cells.is_empty());
    for cell in cells {
        let name = cell.name();
        let mut library = Library::new("ports");
        let mut netlist = Netlist::default();
        let pins = cell.layout(&mut library);
        cell.schematic(&mut netlist);

        let drawn = library.cell(&name).unwrap_or_else(|| panic!("{name} has no layout"));
        let subckt = netlist.subckt(&name).unwrap_or_else(|| panic!("{name} has no subcircuit"));
        let found = port_mismatches(&cell.ports(), subckt, drawn, &pins);
        assert!(found.is_empty(), "{name}: {found:#?}");
    }
}
