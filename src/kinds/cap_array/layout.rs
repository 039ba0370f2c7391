use super::{half_blocks, CapArray, CapGroup, PLATES};
use crate::geometry::{Nm, Rect};
use crate::tech::{self, Guard, Layer, BODY};
use crate::tiler::{self, guard, Cell, RING_CLEARANCE, RING_WIDTH};

// DRAWN SIZES
/// Width of a Metal5 exit line, bus or return.
const LINE_WIDTH: Nm = Nm(1000);
/// Space between Metal4 or Metal5 shapes. Mn.f covers the unit plates, which
/// can pass 10 um, so it is used throughout.
const PLATE_SPACE: Nm = tech::METAL_PLATE_SPACE;
/// A TopVia1 outside a MIM keeps MIM.e from it, as TopMetal1 does.
const TOPVIA1_MIM_SPACE: Nm = tech::TOPMETAL1_MIM_SPACE;
/// Greatest height of a Metal4 shield stripe, two thirds of Slt.c, so that
/// the shield needs no slits.
const SHIELD_STRIPE: Nm = Nm(tech::METAL_MAX_UNSLIT_WIDTH.0 * 2 / 3);

/// Where the units sit and how far apart. Every unit has the same size, so one
/// plan serves them all.
struct Plan {
    w: Nm,
    l: Nm,
    /// Vmim centres across a unit, from its lower left corner.
    vias_x: Vec<Nm>,
    vias_y: Vec<Nm>,
    /// TopMetal1 pad over one unit's vias, from its lower left corner.
    pad: Rect,
    /// Distance from a MIM edge to a TopMetal1 strap of another net.
    strap_clearance: Nm,
    gap_x: Nm,
    gap_y: Nm,
    /// Columns and rows with the dummy rings.
    columns: u32,
    rows: u32,
    dummies: u32,
}

impl Plan {
    fn new(description: &CapArray) -> Plan {
        let (w, l) = (description.unit_w, description.unit_l);
        let vias_x = via_centres(w);
        let vias_y = via_centres(l);
        let half = tech::TOPVIA1_SIZE / 2 + tech::TOPMETAL1_ENCLOSE_TOPVIA1;
        let first = |vias: &[Nm]| *vias.first().expect("via_centres gives one via at least");
        let last = |vias: &[Nm]| *vias.last().expect("via_centres gives one via at least");
        let pad = Rect::new(first(&vias_x) - half, first(&vias_y) - half, last(&vias_x) + half, last(&vias_y) + half);
        let pad = widen(pad, tech::TOPMETAL1_MIN_WIDTH);
        let overhang_x = (Nm(0) - pad.left).max(pad.right - w);
        let overhang_y = (Nm(0) - pad.bottom).max(pad.top - l);

        let strap_clearance = tech::TOPMETAL1_MIM_SPACE.max(overhang_x + tech::TOPMETAL1_SPACE).ceil_to(tech::GRID);
        // A gap carries the top strap of the column on its left and the bottom
        // line of the column on its right, and both pass between two dummies.
        // Above the array the line rises on TopMetal1 beside the strap, which
        // narrow units leave no room for unless the gap grows.
        let gap_x = (strap_clearance * 2 + tech::TOPMETAL1_MIN_WIDTH)
            .max((tech::METAL5_ENCLOSE_MIM + PLATE_SPACE) * 2 + LINE_WIDTH)
            .max((tech::TOPMETAL1_SPACE + tech::TOPMETAL1_MIN_WIDTH) * 2 - w);
        let gap_y = tech::MIM_SPACE
            .max(tech::METAL5_ENCLOSE_MIM * 2 + PLATE_SPACE)
            .max(overhang_y * 2 + tech::TOPMETAL1_SPACE)
            .ceil_to(tech::GRID);
        Plan {
            w,
            l,
            vias_x,
            vias_y,
            pad,
            strap_clearance,
            gap_x,
            gap_y,
            columns: description.columns + 2 * description.dummies,
            rows: description.rows() + 2 * description.dummies,
            dummies: description.dummies,
        }
    }

    fn mim(&self, column: u32, row: u32) -> Rect {
        let x = (self.w + self.gap_x) * column as i64;
        let y = (self.l + self.gap_y) * row as i64;
        Rect::new(x, y, x + self.w, y + self.l)
    }

    fn pad(&self, column: u32, row: u32) -> Rect {
        let mim = self.mim(column, row);
        self.pad.shifted(mim.left, mim.bottom)
    }

    /// The TopMetal1 strap in the gap right of a column.
    fn strap_x(&self, column: u32) -> (Nm, Nm) {
        let left = self.mim(column, 0).right + self.strap_clearance;
        (left, left + tech::TOPMETAL1_MIN_WIDTH)
    }

    /// The Metal5 bottom line in the gap left of a column.
    fn line_x(&self, column: u32) -> (Nm, Nm) {
        let right = self.mim(column, 0).left - tech::METAL5_ENCLOSE_MIM - PLATE_SPACE;
        (right - LINE_WIDTH, right)
    }

    /// The lane where the bottom line of a column rises on TopMetal1: one
    /// TopMetal1 space right of the strap in the same gap.
    fn riser_x(&self, column: u32) -> (Nm, Nm) {
        let left = self.strap_x(column - 1).1 + tech::TOPMETAL1_SPACE;
        (left, left + tech::TOPMETAL1_MIN_WIDTH)
    }
}

/// Centres of a row of vias across a side, each MIM.d inside the edge, spaced
/// by TV1.b and centred on the grid.
fn via_centres(side: Nm) -> Vec<Nm> {
    let (size, space) = (tech::TOPVIA1_SIZE, tech::TOPVIA1_SPACE);
    let room = side - tech::MIM_ENCLOSE_VIA * 2;
    let count = ((room + space).0 / (size + space).0).max(1);
    let used = (size + space) * count - space;
    let first = Nm((side - used).0 / 2 / tech::GRID.0 * tech::GRID.0) + size / 2;
    (0..count).map(|i| first + (size + space) * i).collect()
}

/// Grows a rectangle about its centre to at least `minimum` on each side.
fn widen(rect: Rect, minimum: Nm) -> Rect {
    let grow = |low: Nm, high: Nm| {
        let short = (minimum - (high - low)).max(Nm(0));
        let before = Nm((short.0 / 2).div_euclid(tech::GRID.0) * tech::GRID.0);
        (low - before, high + (short - before))
    };
    let (left, right) = grow(rect.left, rect.right);
    let (bottom, top) = grow(rect.bottom, rect.top);
    Rect::new(left, bottom, right, top)
}

fn topvia1(cell: &mut Cell, x: Nm, y: Nm, net: &str) {
    cell.draw(Layer::TopVia1, Rect::centred(x, y, tech::TOPVIA1_SIZE, tech::TOPVIA1_SIZE), Some(net));
}

/// Centres along a run for vias of `size` at `pitch`, centred on the grid.
fn run(low: Nm, high: Nm, size: Nm, pitch: Nm) -> Vec<Nm> {
    let room = high - low;
    if room < size {
        return Vec::new();
    }
    let count = (room - size).0 / pitch.0 + 1;
    let used = pitch * (count - 1) + size;
    let first = low + Nm((room - used).0 / 2 / tech::GRID.0 * tech::GRID.0) + size / 2;
    (0..count).map(|i| first + pitch * i).collect()
}

// ARRAY
pub fn draw(description: &CapArray) -> Cell {
    let plan = Plan::new(description);
    let mut cell = Cell::new(&description.name);
    let blocks = half_blocks(description);
    let first = plan.dummies;
    let working_rows = description.rows();
    let half = working_rows / 2;

    // UNITS
    for column in 0..plan.columns {
        for row in 0..plan.rows {
            let net = match (column.checked_sub(first), row.checked_sub(first)) {
                (Some(c), Some(r)) if c < description.columns && r < working_rows => {
                    let (upper, lower) = blocks[c as usize];
                    if r >= half { upper.top() } else { lower.top() }
                }
                _ => BODY,
            };
            let mim = plan.mim(column, row);
            cell.draw(Layer::Mim, mim, Some(net));
            for x in &plan.vias_x {
                for y in &plan.vias_y {
                    let via = Rect::centred(mim.left + *x, mim.bottom + *y, tech::TOPVIA1_SIZE, tech::TOPVIA1_SIZE);
                    cell.draw(Layer::Vmim, via, Some(net));
                }
            }
        }
    }

    // WORKING HALF COLUMNS
    let mut exits = Vec::new();
    for (index, (upper, lower)) in blocks.iter().enumerate() {
        let column = first + index as u32;
        for (group, rows, up) in [(*upper, (first + half, first + working_rows), true), (*lower, (first, first + half), false)] {
            half_column(&mut cell, &plan, column, rows, group);
            exits.push(Exit { column, group, up });
        }
    }

    // DUMMY STACKS
    let top_row = plan.rows - 1;
    for column in (0..first).chain(plan.columns - first..plan.columns) {
        let outward = if column < first { Side::Left } else { Side::Right };
        dummy_stack(&mut cell, &plan, column, (0, top_row), outward);
    }
    for column in first..plan.columns - first {
        dummy_stack(&mut cell, &plan, column, (plan.rows - first, top_row), Side::Top);
        dummy_stack(&mut cell, &plan, column, (0, first - 1), Side::Bottom);
    }

    // EXITS AND BUSES
    let array = cell.bounding_box().expect("units are drawn before the buses");
    for up in [true, false] {
        let side: Vec<&Exit> = exits.iter().filter(|e| e.up == up).collect();
        buses(&mut cell, &plan, &side, up, array);
    }

    // RING AND SHIELD
    shield(&mut cell, &plan);
    let content = cell.bounding_box().expect("the array is drawn before the ring");
    let outer = guard::draw(&mut cell, Guard::Substrate, content.grown(RING_CLEARANCE), BODY);
    tie_shield(&mut cell, outer);
    tiler::label_body(&mut cell, outer);
    cell
}

struct Exit {
    column: u32,
    group: CapGroup,
    up: bool,
}

#[derive(Clone, Copy, PartialEq)]
enum Side {
    Left,
    Right,
    Top,
    Bottom,
}

/// One group's units in one column: bottom plates joined on Metal5, top plates
/// under one TopMetal1 pad that reaches the strap in the gap on the right.
fn half_column(cell: &mut Cell, plan: &Plan, column: u32, (low, high): (u32, u32), group: CapGroup) {
    let first = plan.mim(column, low);
    let last = plan.mim(column, high - 1);
    let (line_left, _) = plan.line_x(column);
    let enclosure = tech::METAL5_ENCLOSE_MIM;
    let plate = Rect::new(line_left, first.bottom - enclosure, last.right + enclosure, last.top + enclosure);
    cell.draw(Layer::Metal5, plate, Some(group.bottom()));

    let (_, strap_right) = plan.strap_x(column);
    let pads = plan.pad(column, low).union(&plan.pad(column, high - 1));
    cell.draw(Layer::TopMetal1, Rect::new(pads.left, pads.bottom, strap_right, pads.top), Some(group.top()));
}

/// Dummy units of one column joined into one plate pair, with a tab on the outward side
/// where TopVia1 ties the top plates and Via4 ties the bottom plates to the
/// shield.
fn dummy_stack(cell: &mut Cell, plan: &Plan, column: u32, (low, high): (u32, u32), outward: Side) {
    let mims = plan.mim(column, low).union(&plan.mim(column, high));
    let pads = plan.pad(column, low).union(&plan.pad(column, high));
    let plate = mims.grown(tech::METAL5_ENCLOSE_MIM);

    // TAB
    let reach = TOPVIA1_MIM_SPACE + tech::TOPVIA1_SIZE;
    let (metal5, topmetal1) = match outward {
        Side::Left => (
            Rect::new(mims.left - reach - tech::METAL5_ENCLOSE_TOPVIA1, plate.bottom, plate.right, plate.top),
            Rect::new(mims.left - reach - tech::TOPMETAL1_ENCLOSE_TOPVIA1, pads.bottom, pads.right, pads.top),
        ),
        Side::Right => (
            Rect::new(plate.left, plate.bottom, mims.right + reach + tech::METAL5_ENCLOSE_TOPVIA1, plate.top),
            Rect::new(pads.left, pads.bottom, mims.right + reach + tech::TOPMETAL1_ENCLOSE_TOPVIA1, pads.top),
        ),
        Side::Top => (
            Rect::new(plate.left, plate.bottom, plate.right, mims.top + reach + tech::METAL5_ENCLOSE_TOPVIA1),
            Rect::new(pads.left, pads.bottom, pads.right, mims.top + reach + tech::TOPMETAL1_ENCLOSE_TOPVIA1),
        ),
        Side::Bottom => (
            Rect::new(plate.left, mims.bottom - reach - tech::METAL5_ENCLOSE_TOPVIA1, plate.right, plate.top),
            Rect::new(pads.left, mims.bottom - reach - tech::TOPMETAL1_ENCLOSE_TOPVIA1, pads.right, pads.top),
        ),
    };
    cell.draw(Layer::Metal5, metal5, Some(BODY));
    cell.draw(Layer::TopMetal1, topmetal1, Some(BODY));

    // TIES
    // TopVia1s at twice their pitch. A Via4 sits under each, as the stacked
    // vias that the layout rules recommend, and in each space between them, so
    // that a tab with room for one TopVia1 still reaches the shield.
    let centre = TOPVIA1_MIM_SPACE + tech::TOPVIA1_SIZE / 2;
    let pitch = (tech::TOPVIA1_SIZE + tech::TOPVIA1_SPACE) * 2;
    let (lane, low, high) = match outward {
        Side::Left => (mims.left - centre, pads.bottom, pads.top),
        Side::Right => (mims.right + centre, pads.bottom, pads.top),
        Side::Top => (mims.top + centre, pads.left, pads.right),
        Side::Bottom => (mims.bottom - centre, pads.left, pads.right),
    };
    let enclosure = tech::TOPMETAL1_ENCLOSE_TOPVIA1;
    let along = run(low + enclosure, high - enclosure, tech::TOPVIA1_SIZE, pitch);
    let point = |at: Nm| if matches!(outward, Side::Left | Side::Right) { (lane, at) } else { (at, lane) };
    for (index, at) in along.iter().enumerate() {
        let (x, y) = point(*at);
        topvia1(cell, x, y, BODY);
        let mut ties = vec![*at];
        if index + 1 < along.len() {
            ties.push(*at + pitch / 2);
        }
        for tie in ties {
            let (x, y) = point(tie);
            cell.draw(Layer::Via4, Rect::centred(x, y, tech::VIA_SIZE, tech::VIA_SIZE), Some(BODY));
        }
    }
}

/// The bus of each port, counted outward from the array. The bottom side swaps
/// P and N, so that the wiring of each P net mirrors that of its N net about
/// the array's middle row.
fn bus_index(net: &str, up: bool) -> usize {
    let index = PLATES.iter().position(|port| *port == net).expect("buses are drawn for the ports only");
    if up { index } else { index ^ 1 }
}

/// Where a port's return rises beside the array: P nets on the right, N nets
/// on the left, C1 inside C2. Each return joins the port's two buses.
fn return_x(net: &str, array: Rect) -> (Nm, Nm) {
    let index = PLATES.iter().position(|port| *port == net).expect("buses are drawn for the ports only");
    let step = (LINE_WIDTH + PLATE_SPACE) * (index / 2) as i64;
    if index % 2 == 0 {
        let left = array.right + PLATE_SPACE + step;
        (left, left + LINE_WIDTH)
    } else {
        let right = array.left - PLATE_SPACE - step;
        (right - LINE_WIDTH, right)
    }
}

/// The exits of one side of the array and its four Metal5 buses. On the way up
/// it also draws the returns.
fn buses(cell: &mut Cell, plan: &Plan, exits: &[&Exit], up: bool, array: Rect) {
    // Heights are worked out for the top side and mirrored about the array
    // centre for the bottom side.
    let top = plan.mim(0, plan.rows - 1).top;
    let centre = top / 2;
    let flip = |rect: Rect| if up { rect } else { Rect::new(rect.left, centre * 2 - rect.top, rect.right, centre * 2 - rect.bottom) };
    let tab_top = top + TOPVIA1_MIM_SPACE + tech::TOPVIA1_SIZE;
    let hop = (tab_top + tech::TOPMETAL1_ENCLOSE_TOPVIA1 + tech::TOPMETAL1_SPACE)
        .max(tab_top + tech::METAL5_ENCLOSE_TOPVIA1 + PLATE_SPACE);
    let hop_top = hop + tech::TOPMETAL1_MIN_WIDTH;
    let bus_bottom = |index: usize| hop_top + PLATE_SPACE + (LINE_WIDTH + PLATE_SPACE) * index as i64;
    let bus_centre = |net: &str| bus_bottom(bus_index(net, up)) + LINE_WIDTH / 2;
    let riser_end = |net: &str| bus_centre(net) + tech::TOPVIA1_SIZE / 2 + tech::TOPMETAL1_ENCLOSE_TOPVIA1;

    // TOP STRAPS
    for exit in exits {
        let net = exit.group.top();
        let rows = exit_rows(plan, exit);
        let (left, right) = plan.strap_x(exit.column);
        let start = if up { plan.pad(exit.column, rows.1).bottom } else { centre * 2 - plan.pad(exit.column, rows.0).top };
        cell.draw(Layer::TopMetal1, flip(Rect::new(left, start, right, riser_end(net))), Some(net));
        let via = flip(Rect::centred((left + right) / 2, bus_centre(net), tech::TOPVIA1_SIZE, tech::TOPVIA1_SIZE));
        cell.draw(Layer::TopVia1, via, Some(net));
    }

    // BOTTOM LINES
    // Each line climbs on Metal5 past the dummies, steps right above their tabs
    // and rises on TopMetal1 over the Metal5 buses.
    for exit in exits {
        let net = exit.group.bottom();
        let rows = exit_rows(plan, exit);
        let (line_left, line_right) = plan.line_x(exit.column);
        let (riser_left, riser_right) = plan.riser_x(exit.column);
        let start = if up { plan.mim(exit.column, rows.1).top } else { centre * 2 - plan.mim(exit.column, rows.0).bottom };
        cell.draw(Layer::Metal5, flip(Rect::new(line_left, start, line_right, hop_top)), Some(net));
        let step = flip(Rect::new(line_left, hop, riser_right, hop_top));
        cell.draw(Layer::Metal5, step, Some(net));
        topvia1(cell, (riser_left + riser_right) / 2, step.bottom + tech::TOPMETAL1_MIN_WIDTH / 2, net);
        cell.draw(Layer::TopMetal1, flip(Rect::new(riser_left, hop, riser_right, riser_end(net))), Some(net));
        let via = flip(Rect::centred((riser_left + riser_right) / 2, bus_centre(net), tech::TOPVIA1_SIZE, tech::TOPVIA1_SIZE));
        cell.draw(Layer::TopVia1, via, Some(net));
    }

    // BUSES
    // A P bus runs from inside the N returns out to its own return, an N bus
    // from its own return to inside the P returns.
    let p_start = return_x("C1N", array).1 + PLATE_SPACE;
    let n_end = return_x("C1P", array).0 - PLATE_SPACE;
    for (index, net) in PLATES.iter().enumerate() {
        let (return_left, return_right) = return_x(net, array);
        let (left, right) = if index % 2 == 0 { (p_start, return_right) } else { (return_left, n_end) };
        let bottom = bus_bottom(bus_index(net, up));
        let bus = flip(Rect::new(left, bottom, right, bottom + LINE_WIDTH));
        cell.draw(Layer::Metal5, bus, Some(net));
        if up {
            let pin = Rect::new(bus.left, bus.bottom, bus.left + LINE_WIDTH, bus.top);
            cell.label(net, Layer::Metal5, pin);
            let low = centre * 2 - (bus_bottom(bus_index(net, false)) + LINE_WIDTH);
            cell.draw(Layer::Metal5, Rect::new(return_left, low, return_right, bus.top), Some(net));
        }
    }
}

/// The rows of an exit's half column, first and last.
fn exit_rows(plan: &Plan, exit: &Exit) -> (u32, u32) {
    let working = plan.rows - 2 * plan.dummies;
    if exit.up {
        (plan.dummies + working / 2, plan.dummies + working - 1)
    } else {
        (plan.dummies, plan.dummies + working / 2 - 1)
    }
}

/// Horizontal Metal4 stripes under the whole array and its tabs, cut at row
/// gaps so that none is wider than SHIELD_STRIPE.
fn shield(cell: &mut Cell, plan: &Plan) {
    let units = cell.shapes_on(Layer::Mim).map(|s| s.rect).reduce(|a, b| a.union(&b)).expect("units are drawn before the shield");
    let tabs = cell
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Metal5 && s.net.as_deref() == Some(BODY))
        .map(|s| s.rect)
        .reduce(|a, b| a.union(&b))
        .expect("dummies is at least 1 (cap_array check), so dummy plates are drawn");
    let area = tabs.union(&units);

    let mut cuts: Vec<Nm> = Vec::new();
    let mut from = area.bottom;
    let gap_centres: Vec<Nm> = (0..plan.rows - 1).map(|row| plan.mim(0, row).top + plan.gap_y / 2).collect();
    for (index, centre) in gap_centres.iter().enumerate() {
        let next = gap_centres.get(index + 1).copied().unwrap_or(area.top);
        if next - from > SHIELD_STRIPE {
            cuts.push(*centre);
            from = *centre;
        }
    }
    let mut edges = vec![area.bottom];
    for cut in cuts {
        edges.push(cut - PLATE_SPACE / 2);
        edges.push(cut + PLATE_SPACE / 2);
    }
    edges.push(area.top);
    for pair in edges.chunks(2) {
        let (bottom, top) = (pair[0], pair[1]);
        let parts = ((top - bottom).0 + SHIELD_STRIPE.0 - 1) / SHIELD_STRIPE.0;
        let step = Nm(((top - bottom).0 / parts).div_euclid(tech::GRID.0) * tech::GRID.0);
        for part in 0..parts {
            let low = if part == 0 { bottom } else { bottom + step * part + PLATE_SPACE / 2 };
            let high = if part + 1 == parts { top } else { bottom + step * (part + 1) - PLATE_SPACE / 2 };
            cell.draw(Layer::Metal4, Rect::new(area.left, low, area.right, high), Some(BODY));
        }
    }
    drop_unlanded(cell);
}

/// Removes Via4s that a shield cut left without Metal4 under them.
fn drop_unlanded(cell: &mut Cell) {
    let stripes: Vec<Rect> = cell.shapes_on(Layer::Metal4).map(|s| s.rect).collect();
    let landed = |via: &Rect| {
        stripes.iter().any(|s| {
            let inside = via.grown(tech::METAL_ENDCAP_VIA);
            inside.left >= s.left && inside.right <= s.right && inside.bottom >= s.bottom && inside.top <= s.top
        })
    };
    cell.shapes.retain(|s| s.layer != Layer::Via4 || landed(&s.rect));
}

/// Runs every shield stripe out to both side bars of the ring and stacks vias
/// down to its Metal1. Both sides alike keep the returns' load on the shield
/// equal.
fn tie_shield(cell: &mut Cell, outer: Rect) {
    let stripes: Vec<Rect> = cell.shapes_on(Layer::Metal4).map(|s| s.rect).collect();
    let pitch = tech::VIA_SIZE + tech::VIA_SPACE;
    for stripe in stripes {
        cell.draw(Layer::Metal4, Rect::new(outer.left, stripe.bottom, outer.right, stripe.top), Some(BODY));
        let low = stripe.bottom + tech::METAL_ENDCAP_VIA;
        let high = stripe.top - tech::METAL_ENDCAP_VIA;
        for bar in [outer.left, outer.right - RING_WIDTH] {
            let pad = Rect::new(bar, low, bar + RING_WIDTH, high);
            cell.draw(Layer::Metal2, pad, Some(BODY));
            cell.draw(Layer::Metal3, pad, Some(BODY));
            for y in run(low + tech::METAL_ENDCAP_VIA, high - tech::METAL_ENDCAP_VIA, tech::VIA_SIZE, pitch) {
                for layer in [Layer::Via1, Layer::Via2, Layer::Via3] {
                    cell.draw(layer, Rect::centred(bar + RING_WIDTH / 2, y, tech::VIA_SIZE, tech::VIA_SIZE), Some(BODY));
                }
            }
        }
    }
}
