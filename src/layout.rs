use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPoint,
    LefPort, LefShape,
};

use crate::geometry::{Nm, Rect};
use crate::tiler::Cell;
use crate::Error;

// GDS
/// The GDS library of a cell: one structure, nanometre database units, and
/// fixed dates so that a rebuild writes the same bytes.
pub fn gds(cell: &Cell) -> GdsLibrary {
    let mut structure = GdsStruct::new(&cell.name);
    structure.dates = fixed_dates();
    for shape in &cell.shapes {
        let (layer, datatype) = shape.layer.gds();
        structure.elems.push(boundary(layer, datatype, &shape.rect));
    }
    // Each port's label sits on the pin purpose, which Magic reads, and again
    // on the text purpose, which the kit's KLayout LVS deck reads.
    for port in &cell.ports {
        let (layer, datatype) = port.layer.pin_gds().expect("the tiler labels ports on Metal1, Metal2, Metal3, Metal5, TopMetal1 or TopMetal2 only");
        structure.elems.push(boundary(layer, datatype, &port.rect));
        let centre = GdsPoint::new(
            ((port.rect.left.0 + port.rect.right.0) / 2) as i32,
            ((port.rect.bottom.0 + port.rect.top.0) / 2) as i32,
        );
        for (layer, texttype) in [(layer, datatype), port.layer.text_gds().expect("a pin layer has a text purpose")] {
            structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: port.net.clone(),
                layer,
                texttype,
                xy: centre.clone(),
                ..Default::default()
            }));
        }
    }
    for text in &cell.texts {
        let (layer, texttype) = text.layer.gds();
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: text.text.clone(),
            layer,
            texttype,
            xy: GdsPoint::new(text.x.0 as i32, text.y.0 as i32),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new(&cell.name);
    library.dates = fixed_dates();
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(structure);
    library
}

fn fixed_dates() -> gds21::GdsDateTimes {
    let moment = chrono::NaiveDate::from_ymd_opt(2000, 1, 1)
        .and_then(|d| d.and_hms_opt(0, 0, 0))
        .expect("a valid date");
    gds21::GdsDateTimes { modified: moment, accessed: moment }
}

fn boundary(layer: i16, datatype: i16, rect: &Rect) -> GdsElement {
    let (l, b, r, t) = (rect.left.0 as i32, rect.bottom.0 as i32, rect.right.0 as i32, rect.top.0 as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: GdsPoint::vec(&[(l, b), (r, b), (r, t), (l, t), (l, b)]),
        ..Default::default()
    })
}

/// The bytes of a cell's GDS file, named for the error by the cell.
pub fn gds_bytes(cell: &Cell, name: &str) -> Result<Vec<u8>, Error> {
    let mut bytes = Vec::new();
    gds(cell).write(&mut bytes).map_err(|_| Error::Unwritable {
        file: format!("{name}.gds"),
        reason: "the GDS library could not be encoded".into(),
    })?;
    Ok(bytes)
}

// LEF
fn decimal(value: Nm) -> LefDecimal {
    LefDecimal::new(value.0, 3)
}

fn lef_rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(decimal(rect.left), decimal(rect.bottom)),
        LefPoint::new(decimal(rect.right), decimal(rect.top)),
    ))
}

/// A block abstract: each port's metal as its pin, every other metal shape as
/// an obstruction.
pub fn lef(cell: &Cell) -> LefLibrary {
    let bbox = cell.bounding_box().unwrap_or(Rect::new(Nm(0), Nm(0), Nm(0), Nm(0)));
    let mut lef_macro = LefMacro::new(&cell.name);
    lef_macro.class = Some(LefMacroClass::Block { tp: None });
    lef_macro.origin = Some(LefPoint::new(decimal(Nm(0)), decimal(Nm(0))));
    lef_macro.size = Some((decimal(bbox.right), decimal(bbox.top)));

    let mut port_nets: Vec<&str> = cell.ports.iter().map(|p| p.net.as_str()).collect();
    port_nets.dedup();
    for net in &port_nets {
        let mut layers: Vec<LefLayerGeometries> = Vec::new();
        for shape in cell.shapes.iter().filter(|s| s.net.as_deref() == Some(*net)) {
            if let Some(name) = shape.layer.lef_name() {
                push_geometry(&mut layers, name, &shape.rect);
            }
        }
        lef_macro.pins.push(LefPin {
            name: net.to_string(),
            direction: Some(LefPinDirection::Inout),
            ports: vec![LefPort { class: None, layers }],
            ..Default::default()
        });
    }
    for shape in &cell.shapes {
        let on_pin = shape.net.as_deref().map_or(false, |n| port_nets.contains(&n));
        if let (Some(name), false) = (shape.layer.lef_name(), on_pin) {
            push_geometry(&mut lef_macro.obs, name, &shape.rect);
        }
    }
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(lef_macro);
    library
}

fn push_geometry(layers: &mut Vec<LefLayerGeometries>, name: &str, rect: &Rect) {
    match layers.iter_mut().find(|l| l.layer_name == name) {
        Some(layer) => layer.geometries.push(lef_rect(rect)),
        None => layers.push(LefLayerGeometries {
            layer_name: name.to_string(),
            geometries: vec![lef_rect(rect)],
            ..Default::default()
        }),
    }
}

pub fn lef_bytes(cell: &Cell, name: &str) -> Result<Vec<u8>, Error> {
    let text = lef(cell).to_string().map_err(|_| Error::Unwritable {
        file: format!("{name}.lef"),
        reason: "the LEF library could not be encoded".into(),
    })?;
    Ok(text.into_bytes())
}
