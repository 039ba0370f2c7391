use std::collections::BTreeMap;

mod support;

const SUPPLY: f64 = 1.2;
const CODES: usize = 8;
const TRIMS: [&str; 3] = ["TRIM0", "TRIM1", "TRIM2"];
const SELECTS: [&str; 8] = ["SEL0", "SEL1", "SEL2", "SEL3", "SEL4", "SEL5", "SEL6", "SEL7"];

/// The time after a code's edge by which each SEL edge has settled.
const SETTLE_NS: f64 = 20.0;

/// The levels that the deck printed for one code, in volts.
#[derive(Debug, Clone, PartialEq)]
struct Levels {
    trims: [f64; 3],
    selects: [f64; 8],
}

/// The decode test ("piploom plan review", Third round, R19). At tt, 27 C
/// and VDD each code c raises SEL(7 - c) above 0.9 VDD and holds the other
/// seven under 0.1 VDD.
#[test]
fn each_code_raises_one_select() {
    let folder = support::deck::folder("tune_decode_op", &["dec_nmos", "dec_pmos", "tune_decode"]);
    let text = support::deck::run(&folder, "tune_decode/op.cir", &[("SUPPLY", SUPPLY.to_string())]);
    let table = read_levels(&text).unwrap_or_else(|error| panic!("{error}, in:\n{text}"));

    for (code, levels) in table.iter().enumerate() {
        let shown: Vec<String> = levels.selects.iter().map(|level| format!("{level:.3}")).collect();
        println!("code {code}: SEL0 to SEL7 {} V", shown.join(" "));
        assert_eq!(driven_code(levels, SUPPLY), Ok(code), "the TRIM levels of code {code}");
        assert_eq!(selected(levels, SUPPLY), Ok(CODES - 1 - code), "the select of code {code}");
    }
}

/// Both edges of the two SEL lines that change between codes 3 and 4, each
/// line under the load that the settle deck assumes.
#[test]
fn each_select_edge_settles_into_its_load() {
    let folder = support::deck::folder("tune_decode_settle", &["dec_nmos", "dec_pmos", "ota_switch", "tune_decode"]);
    let text = support::deck::run(&folder, "tune_decode/settle.cir", &[("SUPPLY", SUPPLY.to_string())]);
    for name in ["sel3_rise_ns", "sel4_fall_ns", "sel3_fall_ns", "sel4_rise_ns"] {
        let delay = support::deck::figure(&text, "settle", name);
        println!("{name} {delay:.2}");
        assert!(delay > 0.0 && delay < SETTLE_NS, "{name} {delay} against {SETTLE_NS} ns");
    }
}

// PARSING
/// A code as the deck prints it, 0 to 7 in decimal digits.
fn code(word: &str) -> Result<usize, String> {
    if word.is_empty() || !word.bytes().all(|byte| byte.is_ascii_digit()) {
        return Err(format!("code {word:?} is no number of 0 to {}", CODES - 1));
    }
    match word.parse::<usize>() {
        Ok(code) if code < CODES => Ok(code),
        _ => Err(format!("code {word} is out of 0 to {}", CODES - 1)),
    }
}

/// The levels of every code from the lines `decode CODE NAME VALUE`. Every
/// code must give each TRIM and SEL once.
fn read_levels(text: &str) -> Result<Vec<Levels>, String> {
    let mut printed: BTreeMap<(usize, &str), f64> = BTreeMap::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() != Some(&"decode") {
            continue;
        }
        let [_, code_word, name, value] = words[..] else {
            return Err(format!("unparsed line {line:?}"));
        };
        let code = code(code_word)?;
        if !TRIMS.contains(&name) && !SELECTS.contains(&name) {
            return Err(format!("code {code} prints {name}, which is no TRIM or SEL of the decoder"));
        }
        let value: f64 = match value.parse() {
            Ok(value) if f64::is_finite(value) => value,
            _ => return Err(format!("unparsed {name} {value:?} of code {code}")),
        };
        if printed.insert((code, name), value).is_some() {
            return Err(format!("code {code} prints {name} twice"));
        }
    }

    let level = |code: usize, name: &str| printed.get(&(code, name)).copied().ok_or_else(|| format!("code {code} prints no {name}"));
    let mut table = Vec::with_capacity(CODES);
    for code in 0..CODES {
        let mut levels = Levels { trims: [0.0; 3], selects: [0.0; 8] };
        for (slot, name) in levels.trims.iter_mut().zip(TRIMS) {
            *slot = level(code, name)?;
        }
        for (slot, name) in levels.selects.iter_mut().zip(SELECTS) {
            *slot = level(code, name)?;
        }
        table.push(levels);
    }
    Ok(table)
}

// JUDGING
/// High above 0.9 VDD, low under 0.1 VDD, and nothing between.
fn logic(name: &str, level: f64, supply: f64) -> Result<bool, String> {
    if level > 0.9 * supply {
        Ok(true)
    } else if level < 0.1 * supply {
        Ok(false)
    } else {
        Err(format!("{name} at {level} V is neither high nor low at VDD {supply} V"))
    }
}

/// The code 4 TRIM2 + 2 TRIM1 + TRIM0 that the deck drove.
fn driven_code(levels: &Levels, supply: f64) -> Result<usize, String> {
    let mut code = 0;
    for (bit, (name, level)) in TRIMS.iter().zip(levels.trims).enumerate() {
        if logic(name, level, supply)? {
            code |= 1 << bit;
        }
    }
    Ok(code)
}

/// The one SEL that is high, with the other seven low.
fn selected(levels: &Levels, supply: f64) -> Result<usize, String> {
    let mut high = Vec::new();
    for (index, (name, level)) in SELECTS.iter().zip(levels.selects).enumerate() {
        if logic(name, level, supply)? {
            high.push(index);
        }
    }
    match high[..] {
        [index] => Ok(index),
        _ => Err(format!("{} SEL lines are high, {high:?}, and one should be", high.len())),
    }
}

// CASES
/// The lines of a correct decode, with `changed` applied to each.
fn printed(changed: impl Fn(usize, &str, String) -> Option<String>) -> String {
    let mut lines = Vec::new();
    for code in 0..CODES {
        for (bit, name) in TRIMS.iter().enumerate() {
            let level = if code >> bit & 1 == 1 { "1.2" } else { "0" };
            lines.extend(changed(code, name, format!("decode {code} {name} {level}")));
        }
        for (index, name) in SELECTS.iter().enumerate() {
            let level = if index == CODES - 1 - code { "1.2" } else { "8.07299E-08" };
            lines.extend(changed(code, name, format!("decode {code} {name} {level}")));
        }
    }
    lines.join("\n")
}

fn refused(text: &str, fragment: &str) {
    match read_levels(text) {
        Ok(table) => panic!("read as {table:?}"),
        Err(error) => assert!(error.contains(fragment), "{error:?} does not name {fragment:?}"),
    }
}

#[test]
fn a_correct_decode_is_read_and_passes() {
    let table = read_levels(&printed(|_, _, line| Some(line))).unwrap();
    assert_eq!(table.len(), CODES);
    for (code, levels) in table.iter().enumerate() {
        assert_eq!(driven_code(levels, SUPPLY), Ok(code));
        assert_eq!(selected(levels, SUPPLY), Ok(CODES - 1 - code));
    }
}

#[test]
fn codes_out_of_range_or_garbled_are_refused() {
    assert_eq!(code("7"), Ok(7));
    for word in ["8", "x", "", "-1", "+3", "3.0", "99999999999999999999999"] {
        assert!(code(word).is_err(), "code {word:?} was read");
    }
    refused(&printed(|code, name, line| Some(if code == 7 && name == "SEL2" { "decode 8 SEL2 0".into() } else { line })), "code 8");
    refused(&printed(|code, name, line| Some(if code == 3 && name == "SEL0" { "decode x SEL0 0".into() } else { line })), "\"x\"");
}

#[test]
fn a_missing_figure_or_code_is_refused() {
    refused(&printed(|code, name, line| (code != 5 || name != "SEL3").then_some(line)), "code 5 prints no SEL3");
    refused(&printed(|code, name, line| (code != 2 || name != "TRIM1").then_some(line)), "code 2 prints no TRIM1");
    refused(&printed(|code, _, line| (code != 6).then_some(line)), "code 6 prints no");
    refused("", "code 0 prints no");
}

#[test]
fn a_garbled_figure_is_refused() {
    let with = |text: &'static str| move |code: usize, name: &str, line: String| Some(if code == 4 && name == "SEL3" { text.to_string() } else { line });
    refused(&printed(with("decode 4 SEL3")), "unparsed line");
    refused(&printed(with("decode 4 SEL3 1.2 V")), "unparsed line");
    refused(&printed(with("decode 4 SEL3 $&sel3")), "unparsed SEL3");
    refused(&printed(with("decode 4 SEL3 NaN")), "unparsed SEL3");
    refused(&printed(with("decode 4 SEL8 1.2")), "SEL8");
    refused(&printed(|code, name, line| if code == 1 && name == "SEL6" { Some(format!("{line}\n{line}")) } else { Some(line) }), "SEL6 twice");
}

#[test]
fn undecided_or_double_selects_fail() {
    let mut levels = Levels { trims: [0.0; 3], selects: [0.0; 8] };
    assert!(selected(&levels, SUPPLY).unwrap_err().contains("0 SEL lines"));
    levels.selects[7] = SUPPLY;
    assert_eq!(selected(&levels, SUPPLY), Ok(7));
    levels.selects[2] = SUPPLY;
    assert!(selected(&levels, SUPPLY).unwrap_err().contains("2 SEL lines"));
    levels.selects[2] = 0.6;
    assert!(selected(&levels, SUPPLY).unwrap_err().contains("SEL2 at 0.6 V"));
    levels.trims[1] = 0.5;
    assert!(driven_code(&levels, SUPPLY).unwrap_err().contains("TRIM1"));
}
