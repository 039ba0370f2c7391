use std::fmt::Write;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use piploom::kinds::{self, common, Description};
use piploom::tech::CELL_MAX_SIDE;

mod support;

// CASES
fn case(name: &str) -> PathBuf {
    support::root().join("tests/cases/block").join(format!("{name}.toml"))
}

fn cell(name: &str) -> PathBuf {
    support::root().join("cells").join(format!("{name}.toml"))
}

/// Block cases from tests/cases/block, then cells from cells/.
fn library(blocks: &[&str], cells: &[&str]) -> Vec<PathBuf> {
    blocks.iter().map(|name| case(name)).chain(cells.iter().map(|name| cell(name))).collect()
}

fn load(paths: &[PathBuf]) -> Vec<Description> {
    kinds::load_library(paths).unwrap_or_else(|e| panic!("{e}"))
}

fn netlist(paths: &[PathBuf], name: &str) -> String {
    let descriptions = load(paths);
    let description = descriptions.iter().find(|description| description.name() == name).expect("the block is in the library");
    description.netlist()
}

/// The refusal of a library, checked to be one line that begins with the
/// block's file and the block, and to name every fragment.
fn refusal(paths: &[PathBuf], block: &str, fragments: &[&str]) -> String {
    let message = match kinds::load_library(paths) {
        Ok(descriptions) => panic!("{block} loaded as {descriptions:?}"),
        Err(e) => e.to_string(),
    };
    let prefix = format!("{}: in block {block}, ", case(block).display());
    assert!(message.starts_with(&prefix), "{message:?} does not begin with {prefix:?}");
    assert!(!message.contains('\n'), "{message:?} is more than one line");
    for fragment in fragments {
        assert!(message.contains(fragment), "{message:?} does not name {fragment:?}");
    }
    message
}

fn accepted(paths: &[PathBuf]) {
    if let Err(e) = kinds::load_library(paths) {
        panic!("{e}");
    }
}

fn piploom(arguments: &[&Path]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_piploom"))
        .args(arguments)
        .output()
        .unwrap_or_else(|e| panic!("piploom: {e}"))
}

/// A scratch folder of this test alone.
fn scratch(test: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("block_{test}"));
    if folder.exists() {
        fs::remove_dir_all(&folder).unwrap_or_else(|e| panic!("{}: {e}", folder.display()));
    }
    fs::create_dir_all(&folder).unwrap_or_else(|e| panic!("{}: {e}", folder.display()));
    folder
}

// NETLIST
const STAGE: &[&str] = &[
    ".subckt stage VDD VSS VINP VINN VOUTP VOUTN IBIAS VCASC",
    "Xpair VOUTP VOUTN VINP VINN SOURCE SOURCE VSS ota_pair",
    "Xtail IBIAS SOURCE VCASC VSS VSS mirror_nmos",
    "Xload_a VOUTP VDD VDD VDD nmos_unit",
    "Xload_b VOUTN VDD VDD VDD nmos_unit",
    ".ends",
];

fn assert_lines(text: &str, expected: &[&str]) {
    let lines: Vec<&str> = text.lines().collect();
    for (index, (line, wanted)) in lines.iter().zip(expected).enumerate() {
        assert_eq!(line, wanted, "line {} of\n{text}", index + 1);
    }
    assert_eq!(lines.len(), expected.len(), "line count of\n{text}");
    assert!(text.ends_with('\n'), "{text:?} does not end its last line");
}

#[test]
fn a_block_calls_each_instance_with_its_nets_in_the_cell_port_order() {
    let paths = library(&["stage"], &["ota_pair", "mirror_nmos", "nmos_unit"]);
    let text = netlist(&paths, "stage");
    assert_lines(&text, STAGE);
    assert!(!text.contains("m="), "{text}");
}

#[test]
fn the_netlist_command_writes_a_block_given_before_its_cells() {
    let folder = scratch("netlist").join("spice");
    let (stage, pair, mirror, unit) = (case("stage"), cell("ota_pair"), cell("mirror_nmos"), cell("nmos_unit"));
    let output = piploom(&[Path::new("netlist"), &stage, &pair, &mirror, &unit, &folder]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));

    let written = fs::read_to_string(folder.join("stage.spice")).unwrap_or_else(|e| panic!("stage.spice: {e}"));
    assert_lines(&written, STAGE);
    let cells = load(std::slice::from_ref(&pair));
    assert_eq!(fs::read_to_string(folder.join("ota_pair.spice")).unwrap(), cells[0].netlist());
    assert_eq!(fs::read_dir(&folder).unwrap().count(), 4);
}

#[test]
fn a_block_given_alone_names_the_cell_it_cannot_find() {
    let folder = scratch("alone").join("spice");
    let stage = case("stage");
    let output = piploom(&[Path::new("netlist"), &stage, &folder]);
    assert!(!output.status.success());
    let message = String::from_utf8_lossy(&output.stderr);
    let expected = format!(
        "{}: in block stage, instance[0].cell = \"ota_pair\" is refused (instance pair names no cell of the library, the descriptions given with the block)\n",
        stage.display()
    );
    assert_eq!(message, expected);
    assert!(!folder.exists(), "{} was made", folder.display());
}

// NESTED BLOCKS
#[test]
fn nested_blocks_call_the_blocks_they_hold() {
    // nest_outer holds nest_inner directly and through nest_middle, which is
    // no cycle.
    let paths = library(&["nest_outer", "nest_middle", "nest_inner"], &["nmos_unit"]);
    let descriptions = load(&paths);
    let text = |name: &str| descriptions.iter().find(|description| description.name() == name).unwrap().netlist();
    assert_lines(
        &text("nest_outer"),
        &[".subckt nest_outer OUTP OUTN BIAS GROUND", "Xcore OUTP OUTN BIAS GROUND nest_middle", "Xspare GROUND BIAS GROUND GROUND nest_inner", ".ends"],
    );
    assert_lines(
        &text("nest_middle"),
        &[".subckt nest_middle D1 D2 G S", "Xleft D1 G S S nest_inner", "Xright D2 G S S nest_inner", ".ends"],
    );
    assert_lines(&text("nest_inner"), &[".subckt nest_inner D G S B", "Xunit D G S B nmos_unit", ".ends"]);
}

#[test]
fn a_block_that_holds_itself_is_refused() {
    let paths = library(&["holds_itself"], &[]);
    refusal(&paths, "holds_itself", &["instance[0].cell = \"holds_itself\"", "instance again holds the block itself"]);
    accepted(&library(&["nest_inner"], &["nmos_unit"]));
}

#[test]
fn a_cycle_of_two_blocks_is_refused_at_the_first() {
    let message = refusal(&library(&["cycle_a", "cycle_b"], &[]), "cycle_a", &[]);
    assert!(
        message.ends_with("instance[0].cell = \"cycle_b\" is refused (instance other holds block cycle_b, cycle_b.other holds cycle_a, so block cycle_a would hold itself)"),
        "{message}"
    );
    refusal(&library(&["cycle_b", "cycle_a"], &[]), "cycle_b", &["cycle_a.other holds cycle_b"]);
}

#[test]
fn a_cycle_of_three_blocks_is_refused() {
    let paths = library(&["ring_b", "ring_a", "ring_c"], &[]);
    refusal(&paths, "ring_b", &["instance next holds block ring_c, ring_c.next holds ring_a, ring_a.next holds ring_b, so block ring_b would hold itself"]);
}

// INSTANCE PORTS
#[test]
fn a_port_in_two_nets_is_refused() {
    let paths = library(&["across_nets_twice"], &["nmos_unit"]);
    refusal(&paths, "across_nets_twice", &["nets.S = \"left.G\"", "port G of instance left is named twice, in nets G and S"]);
    accepted(&library(&["units"], &["nmos_unit"]));
}

#[test]
fn a_port_twice_in_one_net_is_refused() {
    let paths = library(&["within_net_twice"], &["nmos_unit"]);
    refusal(&paths, "within_net_twice", &["nets.G = \"left.G\"", "port G of instance left is named twice, in net G,"]);
}

#[test]
fn an_unconnected_port_is_refused() {
    let paths = library(&["unconnected"], &["nmos_unit"]);
    refusal(&paths, "unconnected", &["nets member right.B is missing", "port B of instance right (cell nmos_unit)"]);
    accepted(&library(&["units"], &["nmos_unit"]));
}

#[test]
fn a_port_that_the_cell_does_not_have_is_refused() {
    let paths = library(&["port_not_on_cell"], &["nmos_unit"]);
    refusal(&paths, "port_not_on_cell", &["nets.D2 = \"right.DA\"", "cell nmos_unit of instance right has no port DA, only D G S B"]);
}

#[test]
fn a_cell_missing_from_the_library_is_refused() {
    let paths = library(&["cell_library"], &["nmos_unit"]);
    refusal(&paths, "cell_library", &["instance[1].cell = \"mirror_nmos\"", "instance tail names no cell of the library"]);
    let paths = library(&["cell_library"], &["nmos_unit", "mirror_nmos"]);
    assert_lines(
        &netlist(&paths, "cell_library"),
        &[".subckt cell_library IN OUT VC S", "Xunit IN IN S S nmos_unit", "Xtail IN OUT VC S S mirror_nmos", ".ends"],
    );
}

// BLOCK
#[test]
fn two_instances_of_one_name_are_refused() {
    let paths = library(&["instance_twice"], &["nmos_unit"]);
    refusal(&paths, "instance_twice", &["instance[2].name = \"left\"", "instance left is named twice"]);
}

#[test]
fn a_block_port_named_twice_is_refused() {
    let paths = library(&["port_twice"], &["nmos_unit"]);
    refusal(&paths, "port_twice", &["ports = \"G\"", "port G is named twice"]);
}

#[test]
fn a_block_port_without_a_net_is_refused() {
    let paths = library(&["port_without_net"], &["nmos_unit"]);
    refusal(&paths, "port_without_net", &["nets.SPARE is missing", "port SPARE is a key of [nets]"]);
}

#[test]
fn an_inner_net_of_one_member_is_refused() {
    let paths = library(&["inner_one_member"], &["nmos_unit"]);
    refusal(&paths, "inner_one_member", &["nets.NC = [\"right.B\"]", "net NC joins one member"]);
    accepted(&library(&["inner_two_members"], &["nmos_unit"]));

    // A port of one member, D1 of units, is a net all the same.
    let text = netlist(&library(&["units"], &["nmos_unit"]), "units");
    assert!(text.contains("\nXleft D1 G S S nmos_unit\n"), "{text}");
}

#[test]
fn a_member_that_is_not_instance_port_is_refused() {
    let paths = library(&["member_garbled"], &["nmos_unit"]);
    refusal(&paths, "member_garbled", &["nets.D2 = \"rightD\"", "a member is INSTANCE.PORT"]);
    let paths = library(&["member_unknown_instance"], &["nmos_unit"]);
    refusal(&paths, "member_unknown_instance", &["nets.D2 = \"middle.D\"", "the block has no instance middle"]);

    let text = fs::read_to_string(case("units")).unwrap();
    for garbled in [".D", "right.", "right.D.D", "right..D"] {
        let error = kinds::parse(&text.replace("\"right.D\"", &format!("\"{garbled}\""))).unwrap_err().to_string();
        assert!(error.contains(&format!("nets.D2 = \"{garbled}\"")) && error.contains("INSTANCE.PORT"), "{garbled}: {error}");
    }
}

#[test]
fn names_that_break_their_rule_are_refused() {
    let cells = ["nmos_unit"];
    refusal(&library(&["instance_upper_case"], &cells), "instance_upper_case", &["instance[0].name = \"Left\"", "a cell name is [a-z]"]);
    refusal(&library(&["port_lower_case"], &cells), "port_lower_case", &["ports = \"s\"", "[A-Z][A-Za-z0-9_]*"]);
    refusal(&library(&["net_lower_case"], &cells), "net_lower_case", &["nets.nc = [\"left.B\", \"right.B\"]", "[A-Z][A-Za-z0-9_]*"]);
    refusal(&library(&["net_keyword"], &cells), "net_keyword", &["nets.GND", "ngspice keyword"]);
    accepted(&library(&["inner_two_members"], &cells));
}

#[test]
fn nets_that_ngspice_reads_as_one_are_refused() {
    let paths = library(&["net_case_twice"], &["nmos_unit"]);
    refusal(&paths, "net_case_twice", &["nets.Nb = [\"right.S\"]", "ngspice reads it as net NB"]);
    accepted(&library(&["net_case_distinct"], &["nmos_unit"]));
}

// LIMITS
#[test]
fn the_instance_limit_tiles_the_least_cell_across_the_largest() {
    let least = load(&[case("least")]).remove(0);
    let bbox = least.layout().bounding_box().expect("the least cell has shapes");
    let (width, height) = (bbox.width().0, bbox.height().0);
    assert_eq!((width, height), (2670, 4670), "the least cell in nm");
    let fitting = (CELL_MAX_SIDE.0 / width) * (CELL_MAX_SIDE.0 / height);
    assert_eq!(fitting as u32, common::INSTANCES.maximum);
    assert_eq!(least.ports().len() as u32 * common::INSTANCES.maximum, common::NETS.maximum);
}

/// A block of instances of the least cell, written into a folder of its own.
/// With `own_ports` each port of each instance is a port of the block,
/// else only D of the first instance is. `empty` adds inner nets of no member.
fn limit_block(folder: &Path, instances: u32, own_ports: bool, empty: u32) -> Vec<PathBuf> {
    let mut ports = Vec::new();
    let mut nets = String::from("[nets]\n");
    if own_ports {
        for index in 0..instances {
            for port in ["D", "G", "S", "B"] {
                ports.push(format!("\"P{index}{port}\""));
                writeln!(nets, "P{index}{port} = [\"u{index}.{port}\"]").unwrap();
            }
        }
    } else {
        ports.push("\"D\"".to_string());
        writeln!(nets, "D = [\"u0.D\"]").unwrap();
    }
    for index in 0..empty {
        writeln!(nets, "X{index} = []").unwrap();
    }

    let mut text = format!("name = \"limits\"\nkind = \"block\"\nports = [{}]\n", ports.join(", "));
    for index in 0..instances {
        write!(text, "\n[[instance]]\nname = \"u{index}\"\ncell = \"least\"\n").unwrap();
    }
    text.push('\n');
    text.push_str(&nets);

    fs::create_dir_all(folder).unwrap();
    let path = folder.join("limits.toml");
    fs::write(&path, text).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    vec![path, case("least")]
}

fn limit_refusal(paths: &[PathBuf], fragments: &[&str]) {
    let message = kinds::load_library(paths).expect_err("over the limit").to_string();
    assert!(message.starts_with(&format!("{}: in block limits, ", paths[0].display())), "{message}");
    for fragment in fragments {
        assert!(message.contains(fragment), "{message:?} does not name {fragment:?}");
    }
}

#[test]
fn instances_and_nets_at_their_limits_pass() {
    let (instances, nets) = (common::INSTANCES.maximum, common::NETS.maximum);
    let paths = limit_block(&scratch("limits"), instances, true, 0);
    let descriptions = load(&paths);
    let Description::Block(block) = &descriptions[0] else {
        panic!("limits is not a block");
    };
    assert_eq!((block.instances.len() as u32, block.nets.len() as u32), (instances, nets));
    let text = descriptions[0].netlist();
    assert_eq!(text.lines().filter(|line| line.starts_with('X')).count(), instances as usize);
}

#[test]
fn one_instance_over_the_limit_is_refused() {
    let most = common::INSTANCES.maximum;
    let paths = limit_block(&scratch("instances"), most + 1, false, 0);
    let over = format!("instance = {} is over the instances of the least cell", most + 1);
    limit_refusal(&paths, &[&over, &format!("(maximum {most})")]);
}

#[test]
fn one_net_over_the_limit_is_refused() {
    let most = common::NETS.maximum;
    let paths = limit_block(&scratch("nets"), 1, false, most);
    let over = format!("nets = {} is over a net for each of the four ports", most + 1);
    limit_refusal(&paths, &[&over, &format!("(maximum {most})")]);
}

// VIEWS OF THE LAYOUT
/// Every file of a folder with its bytes.
fn contents(folder: &Path) -> Vec<(PathBuf, Vec<u8>)> {
    let mut files: Vec<(PathBuf, Vec<u8>)> = fs::read_dir(folder)
        .unwrap_or_else(|e| panic!("{}: {e}", folder.display()))
        .map(|entry| {
            let path = entry.unwrap().path();
            let bytes = fs::read(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
            (path, bytes)
        })
        .collect();
    files.sort();
    files
}

fn assert_unbuilt(output: &Output) {
    assert!(!output.status.success(), "the view of a block was written");
    let message = String::from_utf8_lossy(&output.stderr);
    let expected = format!(
        "{}: kind = \"block\" is refused (the layout of block stage is not built yet and comes with the transconductor's layout, so of the views only the netlist takes a block)\n",
        case("stage").display()
    );
    assert_eq!(message, expected);
}

#[test]
fn layout_lef_and_report_refuse_a_block_and_write_nothing() {
    let folder = scratch("views");
    let (stage, pair, mirror, unit) = (case("stage"), cell("ota_pair"), cell("mirror_nmos"), cell("nmos_unit"));
    let present = folder.join("present");
    fs::create_dir_all(&present).unwrap();
    fs::write(present.join("ota_pair.gds"), b"left from an earlier run").unwrap();
    let before = contents(&present);

    for view in ["layout", "lef"] {
        let output = piploom(&[Path::new(view), &pair, &stage, &mirror, &unit, &present]);
        assert_unbuilt(&output);
        assert_eq!(contents(&present), before, "piploom {view} changed {}", present.display());

        let absent = folder.join(format!("absent_{view}"));
        let output = piploom(&[Path::new(view), &stage, &absent]);
        assert_unbuilt(&output);
        assert!(!absent.exists(), "piploom {view} made {}", absent.display());
    }

    let output = piploom(&[Path::new("report"), &stage]);
    assert_unbuilt(&output);
    assert!(output.stdout.is_empty(), "{}", String::from_utf8_lossy(&output.stdout));
}
