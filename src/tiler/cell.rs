use crate::geometry::{Nm, Rect};
use crate::tech::Layer;

/// One drawn rectangle, with the net it belongs to where the tiler knows it.
#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

/// A port label: text and pin rectangle on one metal.
#[derive(Debug, Clone, PartialEq)]
pub struct Port {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A text that is no port, such as a marker's label for the LVS deck.
#[derive(Debug, Clone, PartialEq)]
pub struct Text {
    pub text: String,
    pub layer: Layer,
    pub x: Nm,
    pub y: Nm,
}

/// A flat cell as the tiler draws it.
#[derive(Debug, Clone, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub ports: Vec<Port>,
    pub texts: Vec<Text>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell { name: name.to_string(), ..Default::default() }
    }

    pub fn draw(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(str::to_string) });
    }

    pub fn label(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.ports.push(Port { net: net.to_string(), layer, rect });
    }

    pub fn text(&mut self, text: &str, layer: Layer, x: Nm, y: Nm) {
        self.texts.push(Text { text: text.to_string(), layer, x, y });
    }

    pub fn bounding_box(&self) -> Option<Rect> {
        self.shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b))
    }

    pub fn shapes_on(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |s| s.layer == layer)
    }

    /// Moves every shape so that the bounding box starts at the origin.
    pub fn normalise(&mut self) {
        if let Some(bbox) = self.bounding_box() {
            let (dx, dy) = (-bbox.left, -bbox.bottom);
            for shape in &mut self.shapes {
                shape.rect = shape.rect.shifted(dx, dy);
            }
            for port in &mut self.ports {
                port.rect = port.rect.shifted(dx, dy);
            }
            for text in &mut self.texts {
                (text.x, text.y) = (text.x + dx, text.y + dy);
            }
        }
    }
}
