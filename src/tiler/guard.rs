use super::Cell;
use crate::geometry::{Nm, Rect};
use crate::tech::{self, Guard, Layer};

/// Activ and Metal1 width of the ring: one contact with Cnt.c on both sides.
pub const RING_WIDTH: Nm = Nm(tech::CONT_SIZE.0 + 2 * tech::ACTIV_ENCLOSE_CONT.0);

/// Draws a closed ring around `inner` and returns its outer edge. A substrate
/// ring is P+ Activ under pSD; an n-well ring is Activ in NWell, which it also draws
/// over everything inside.
pub fn draw(cell: &mut Cell, guard: Guard, inner: Rect, net: &str) -> Rect {
    let outer = inner.grown(RING_WIDTH);
    for bar in bars(outer, inner) {
        cell.draw(Layer::Activ, bar, Some(net));
        cell.draw(Layer::Metal1, bar, Some(net));
    }

    // CONTACTS
    // The bars along x carry the corners; the bars along y start a contact
    // space clear of the corner contacts.
    let centre = |low: Nm| low + RING_WIDTH / 2;
    for y in [centre(outer.bottom), centre(inner.top)] {
        for x in run(outer.left + tech::ACTIV_ENCLOSE_CONT, outer.right - tech::ACTIV_ENCLOSE_CONT) {
            cell.draw(Layer::Cont, Rect::centred(x, y, tech::CONT_SIZE, tech::CONT_SIZE), Some(net));
        }
    }
    for x in [centre(outer.left), centre(inner.right)] {
        let low = inner.bottom - tech::ACTIV_ENCLOSE_CONT + tech::CONT_SPACE;
        let high = inner.top + tech::ACTIV_ENCLOSE_CONT - tech::CONT_SPACE;
        for y in run(low, high) {
            cell.draw(Layer::Cont, Rect::centred(x, y, tech::CONT_SIZE, tech::CONT_SIZE), Some(net));
        }
    }

    // IMPLANT AND WELL
    match guard {
        Guard::Substrate => {
            // pSD is a ring too, so the devices inside stay N+.
            let enclosure = tech::PSD_ENCLOSE_PACTIV_PWELL;
            for bar in bars(outer.grown(enclosure), inner.grown(-enclosure)) {
                cell.draw(Layer::PSd, bar, None);
            }
        }
        Guard::Nwell => {
            cell.draw(Layer::NWell, outer.grown(tech::NWELL_ENCLOSE_TIE), Some(net));
        }
    }
    outer
}

/// The four bars between two boxes, the bars along x carrying the corners.
fn bars(outer: Rect, inner: Rect) -> [Rect; 4] {
    [
        Rect::new(outer.left, outer.bottom, outer.right, inner.bottom),
        Rect::new(outer.left, inner.top, outer.right, outer.top),
        Rect::new(outer.left, inner.bottom, inner.left, inner.top),
        Rect::new(inner.right, inner.bottom, outer.right, inner.top),
    ]
}

/// Centres of contacts spaced by Cnt.b, centred between two contact edges.
fn run(low: Nm, high: Nm) -> Vec<Nm> {
    let pitch = tech::CONT_SIZE + tech::CONT_SPACE;
    let room = high - low;
    if room < tech::CONT_SIZE {
        return Vec::new();
    }
    let count = (room + tech::CONT_SPACE).0 / pitch.0;
    let used = pitch * count - tech::CONT_SPACE;
    let first = low + Nm((room - used).0 / 2 / tech::GRID.0 * tech::GRID.0) + tech::CONT_SIZE / 2;
    (0..count).map(|i| first + pitch * i).collect()
}
