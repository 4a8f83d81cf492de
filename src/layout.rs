//! Cells of rectangles, texts and placements, written to GDS with gds21 and to LEF with lef21.

use std::path::Path;

use gds21::{
    GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsPresentation, GdsStrans, GdsStruct,
    GdsStructRef, GdsTextElem, GdsUnits,
};
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPoint, LefPort, LefShape,
};

use crate::geom::{Point, Rect};
use crate::tech::{Layer, Metal};

/// A GDS text, such as a port label.
#[derive(Clone, Debug, PartialEq)]
pub struct Text {
    /// The string, such as a net name.
    pub string: String,
    /// Layer and purpose, such as Metal1.text for a label.
    pub layer: Layer,
    /// Anchor point in nm.
    pub at: Point,
    /// Text height in nm, written as the GDS magnification in micrometres.
    pub size: i64,
    /// Rotation in degrees, counter-clockwise.
    pub angle: i32,
    /// Whether the text is centred on its anchor rather than starting at it.
    pub centred: bool,
}

/// A placement of a child cell, unrotated, with its origin at `at` (nm).
#[derive(Clone, Debug, PartialEq)]
pub struct Placement {
    /// Name of the placed cell.
    pub cell: String,
    /// Where its origin lands, in nm.
    pub at: Point,
}

/// A GDS cell of rectangles, texts and placements, in nm.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Cell {
    /// Cell name.
    pub name: String,
    /// Rectangles with their layers.
    pub rects: Vec<(Layer, Rect)>,
    /// Texts, such as port labels.
    pub texts: Vec<Text>,
    /// Child cells placed in this one.
    pub placements: Vec<Placement>,
}

impl Cell {
    /// An empty cell.
    pub fn new(name: &str) -> Self {
        Cell { name: name.to_string(), ..Default::default() }
    }

    /// Adds a rectangle on a layer.
    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        self.rects.push((layer, rect));
    }

    /// Adds a text.
    pub fn text(&mut self, text: Text) {
        self.texts.push(text);
    }

    /// Places `cell` with its origin at `at`. The child must be written with this cell.
    pub fn place(&mut self, cell: &Cell, at: Point) {
        self.placements.push(Placement { cell: cell.name.clone(), at });
    }

    /// Every rectangle of the cell and of the cells placed in it, in this cell's coordinates.
    pub fn flat_rects(&self, library: &[&Cell]) -> Vec<(Layer, Rect)> {
        let mut rects = self.rects.clone();
        for placement in &self.placements {
            let child = library
                .iter()
                .find(|cell| cell.name == placement.cell)
                .unwrap_or_else(|| panic!("cell {} places unknown cell {}", self.name, placement.cell));
            for (layer, rect) in child.flat_rects(library) {
                rects.push((layer, rect.translate(placement.at)));
            }
        }
        rects
    }

    /// Bounding box of the flattened cell in nm, None for a cell that draws nothing.
    pub fn bbox(&self, library: &[&Cell]) -> Option<Rect> {
        self.flat_rects(library).iter().map(|(_, rect)| *rect).reduce(|a, b| a.union(&b))
    }
}

/// A port of a top cell: the metal shapes of its net, one labelled point on `metal` and the LEF pin.
#[derive(Clone, Debug, PartialEq)]
pub struct Port {
    /// Port name, which is the net name in the subcircuit, the label and the LEF pin.
    pub name: String,
    /// Metal of the label.
    pub metal: Metal,
    /// Every metal shape of the net in nm, which the pin layer covers and the LEF pin lists.
    pub shapes: Vec<(Metal, Rect)>,
    /// Label point in nm, which must lie on a shape of the label's metal.
    pub label: Point,
}

impl Port {
    /// A port whose every shape is on the metal of its label.
    pub fn on(name: &str, metal: Metal, shapes: Vec<Rect>, label: Point) -> Port {
        Port { name: name.to_string(), metal, shapes: shapes.into_iter().map(|rect| (metal, rect)).collect(), label }
    }

    /// The same port moved by `by` (nm).
    pub fn translated(&self, by: Point) -> Port {
        Port {
            name: self.name.clone(),
            metal: self.metal,
            shapes: self.shapes.iter().map(|(metal, rect)| (*metal, rect.translate(by))).collect(),
            label: Point::new(self.label.x + by.x, self.label.y + by.y),
        }
    }

    /// The same port under another name.
    pub fn renamed(&self, name: &str) -> Port {
        Port { name: name.to_string(), ..self.clone() }
    }

    /// Whether the label point lies on a shape of the label's metal.
    pub fn label_on_metal(&self) -> bool {
        self.shapes.iter().any(|(metal, shape)| {
            *metal == self.metal
                && shape.x0 <= self.label.x
                && self.label.x <= shape.x1
                && shape.y0 <= self.label.y
                && self.label.y <= shape.y1
        })
    }
}

fn gds_point(point: Point) -> GdsPoint {
    GdsPoint::new(
        i32::try_from(point.x).expect("coordinate exceeds GDS range"),
        i32::try_from(point.y).expect("coordinate exceeds GDS range"),
    )
}

// Fixed stamps keep rebuilt GDS byte-identical.
fn fixed_dates() -> GdsDateTimes {
    let stamp = GdsDateTime { year: 1970, month: 1, day: 1, hour: 0, minute: 0, second: 0 };
    GdsDateTimes { modified: stamp.clone(), accessed: stamp }
}

fn gds_struct(cell: &Cell) -> GdsStruct {
    let mut gds = GdsStruct::new(cell.name.clone());
    gds.dates = fixed_dates();
    for (layer, rect) in &cell.rects {
        let mut xy: Vec<GdsPoint> = rect.corners().iter().map(|&corner| gds_point(corner)).collect();
        xy.push(xy[0].clone());
        gds.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: layer.number,
            datatype: layer.datatype,
            xy,
            ..Default::default()
        }));
    }
    for text in &cell.texts {
        gds.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: text.string.clone(),
            layer: text.layer.number,
            texttype: text.layer.datatype,
            xy: gds_point(text.at),
            presentation: if text.centred { Some(GdsPresentation(0, 5)) } else { None },
            strans: Some(GdsStrans {
                reflected: false,
                abs_mag: false,
                abs_angle: false,
                mag: Some(text.size as f64 / 1000.0),
                angle: if text.angle == 0 { None } else { Some(text.angle as f64) },
            }),
            ..Default::default()
        }));
    }
    for placement in &cell.placements {
        gds.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: placement.cell.clone(),
            xy: gds_point(placement.at),
            ..Default::default()
        }));
    }
    gds
}

/// Writes the cells, children first, into one GDS library with 1 nm database units.
pub fn write_gds(cells: &[&Cell], path: &Path) -> Result<(), String> {
    let mut library = GdsLibrary::new("ibaprim");
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.dates = fixed_dates();
    library.structs = cells.iter().map(|cell| gds_struct(cell)).collect();
    library.save(path).map_err(|error| format!("cannot write {}: {:?}", path.display(), error))
}

fn lef_microns(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn lef_point(point: Point) -> LefPoint {
    LefPoint::new(lef_microns(point.x), lef_microns(point.y))
}

fn lef_rects(metal: Metal, rects: &[&Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: metal.lef_name.to_string(),
        geometries: rects
            .iter()
            .map(|rect| {
                LefGeometry::Shape(LefShape::Rect(
                    lef_point(Point::new(rect.x0, rect.y0)),
                    lef_point(Point::new(rect.x1, rect.y1)),
                ))
            })
            .collect(),
        ..Default::default()
    }
}

/// The LEF abstract of a top cell whose lower-left corner is at the origin.
///
/// Each port lists all metal of its net, and `obstructions` the metal of the nets that are no
/// port, so that every metal shape lies under a PIN or an OBS.
pub fn lef_macro(name: &str, size: Rect, ports: &[Port], obstructions: &[(Metal, Rect)]) -> LefMacro {
    assert!(size.x0 == 0 && size.y0 == 0, "cell {} must start at the origin", name);
    let mut lef = LefMacro::new(name);
    lef.class = Some(LefMacroClass::Block { tp: None });
    lef.foreign = Some(LefForeign { cell_name: name.to_string(), pt: Some(lef_point(Point::new(0, 0))), orient: None });
    lef.origin = Some(lef_point(Point::new(0, 0)));
    lef.size = Some((lef_microns(size.x1), lef_microns(size.y1)));
    for port in ports {
        let mut metals: Vec<Metal> = Vec::new();
        for (metal, _) in &port.shapes {
            if !metals.contains(metal) {
                metals.push(*metal);
            }
        }
        let layers = metals
            .iter()
            .map(|metal| {
                let rects: Vec<&Rect> =
                    port.shapes.iter().filter(|(on, _)| on == metal).map(|(_, rect)| rect).collect();
                lef_rects(*metal, &rects)
            })
            .collect();
        lef.pins.push(LefPin {
            name: port.name.clone(),
            ports: vec![LefPort { class: None, layers }],
            direction: Some(LefPinDirection::Inout),
            ..Default::default()
        });
    }
    let mut metals: Vec<Metal> = Vec::new();
    for (metal, _) in obstructions {
        if !metals.contains(metal) {
            metals.push(*metal);
        }
    }
    for metal in metals {
        let rects: Vec<&Rect> = obstructions.iter().filter(|(on, _)| *on == metal).map(|(_, rect)| rect).collect();
        lef.obs.push(lef_rects(metal, &rects));
    }
    lef
}

/// Writes LEF 5.8 macros into one file, without the semicolon after each macro name.
///
/// It fails when lef21 cannot write the library or the file cannot be written.
pub fn write_lef(macros: Vec<LefMacro>, path: &Path) -> Result<(), String> {
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros = macros;
    let text = library.to_string().map_err(|error| format!("cannot write {}: {:?}", path.display(), error))?;
    std::fs::write(path, standard_macro_lines(&text))
        .map_err(|error| format!("cannot write {}: {}", path.display(), error))
}

/// Drops the semicolon that lef21 3.0.0-pre.2 writes after a macro name.
///
/// The LEF standard has none there, and OpenROAD's reader stops at it and drops the file. The
/// fix is upstream but not in a release that the registry serves, so the correction stays until
/// one builds here (the test lef21_still_writes_the_macro_semicolon tells when).
fn standard_macro_lines(text: &str) -> String {
    let mut out = String::with_capacity(text.len());
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name, ";"] if line.starts_with("MACRO") => out.push_str(&format!("MACRO {}", name)),
            _ => out.push_str(line),
        }
        out.push('\n');
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::{ACTIV, M1, METAL1};

    #[test]
    fn flat_rects_follow_placements() {
        let mut inner = Cell::new("inner");
        inner.rect(ACTIV, Rect::new(0, 0, 100, 50));
        let mut outer = Cell::new("outer");
        outer.place(&inner, Point::new(10, 20));
        outer.rect(METAL1, Rect::new(-5, -5, 0, 0));
        let library = [&inner, &outer];
        assert_eq!(outer.bbox(&library), Some(Rect::new(-5, -5, 110, 70)));
    }

    #[test]
    fn gds_and_lef_round_trip() {
        let folder = std::env::temp_dir().join(format!("ibaprim-layout-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let mut cell = Cell::new("top");
        cell.rect(METAL1, Rect::new(0, 0, 400, 300));
        write_gds(&[&cell], &folder.join("top.gds")).unwrap();
        let read = GdsLibrary::open(folder.join("top.gds")).unwrap();
        assert_eq!(read.structs.len(), 1);
        assert_eq!(read.structs[0].elems.len(), 1);

        let port = Port::on("A", M1, vec![Rect::new(0, 0, 400, 300)], Point::new(200, 150));
        let lef = lef_macro("top", Rect::new(0, 0, 400, 300), &[port], &[]);
        write_lef(vec![lef], &folder.join("top.lef")).unwrap();
        let text = std::fs::read_to_string(folder.join("top.lef")).unwrap();
        assert!(text.contains("SIZE 0.4 BY 0.3"), "{}", text);
        assert!(text.lines().any(|line| line == "MACRO top"), "{}", text);
        assert!(!text.lines().any(|line| line.starts_with("MACRO") && line.contains(';')), "{}", text);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn macro_line_loses_only_its_semicolon() {
        let text = "VERSION 5.8 ; \nMACRO cell_a ; \n    PIN MACRO \n    END MACRO \nEND cell_a \n";
        assert_eq!(
            standard_macro_lines(text),
            "VERSION 5.8 ; \nMACRO cell_a\n    PIN MACRO \n    END MACRO \nEND cell_a \n"
        );
    }

    // Fails once lef21 writes standard macro lines, and then standard_macro_lines can go.
    #[test]
    fn lef21_still_writes_the_macro_semicolon() {
        let mut library = LefLibrary::new();
        library.macros = vec![LefMacro::new("probe")];
        let text = library.to_string().unwrap();
        assert!(text.lines().any(|line| line.trim_end() == "MACRO probe ;"), "{}", text);
    }
}
