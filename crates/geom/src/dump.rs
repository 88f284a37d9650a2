// ==============================================================================
// dump.rs  canonical GDS text dump through gds21
// ==============================================================================

use std::collections::BTreeMap;
use std::panic::{catch_unwind, AssertUnwindSafe};
use std::path::Path;

use gds21::{
    GdsArrayRef, GdsBoundary, GdsBox, GdsElement, GdsError, GdsLibrary, GdsPath, GdsPoint,
    GdsStrans, GdsStructRef, GdsTextElem,
};

type Point = (i64, i64);

// ============================================================================
// Entry points
// ============================================================================

pub fn dump_gds(path: &Path) -> Result<String, String> {
    let name = path.display();
    if !path.is_file() {
        return Err(format!("{name}: no such file"));
    }
    let library = guarded(|| GdsLibrary::open(path)).map_err(|error| format!("{name}: {error}"))?;
    dump_library(&library).map_err(|error| format!("{name}: {error}"))
}

pub fn dump_bytes(bytes: &[u8]) -> Result<String, String> {
    let library = guarded(|| GdsLibrary::from_bytes(bytes))?;
    dump_library(&library)
}

pub fn dump_library(library: &GdsLibrary) -> Result<String, String> {
    let mut cells: BTreeMap<String, Vec<String>> = BTreeMap::new();
    let mut referenced = Vec::new();

    for cell in &library.structs {
        if cell.name.is_empty() {
            return Err("struct with an empty name".into());
        }
        if cells.contains_key(&cell.name) {
            return Err(format!("struct {} is defined twice", cell.name));
        }
        let mut items = Vec::with_capacity(cell.elems.len());
        for element in &cell.elems {
            let line =
                element_line(element).map_err(|error| format!("cell {}: {error}", cell.name))?;
            if let GdsElement::GdsStructRef(GdsStructRef { name, .. })
            | GdsElement::GdsArrayRef(GdsArrayRef { name, .. }) = element
            {
                referenced.push(name.clone());
            }
            items.push(line);
        }
        items.sort();
        cells.insert(cell.name.clone(), items);
    }

    // KLayout keeps an undefined but referenced struct as an empty ghost cell
    for name in referenced {
        cells.entry(name).or_default();
    }

    let mut text = format!("dbu_nm {:.3}\n", library.units.1 * 1e9);
    for (name, items) in &cells {
        text.push_str("cell ");
        text.push_str(name);
        text.push('\n');
        for item in items {
            text.push_str("  ");
            text.push_str(item);
            text.push('\n');
        }
    }
    Ok(text)
}

// gds21 indexes past the end of some malformed records (a zero-length string,
// for one), so a panic inside the parser is turned into an ordinary error.
fn guarded<T>(parse: impl FnOnce() -> Result<T, GdsError>) -> Result<T, String> {
    match catch_unwind(AssertUnwindSafe(parse)) {
        Ok(Ok(value)) => Ok(value),
        Ok(Err(error)) => Err(format!("gds21: {error}")),
        Err(panic) => {
            let message = panic
                .downcast_ref::<String>()
                .cloned()
                .or_else(|| panic.downcast_ref::<&str>().map(|text| text.to_string()))
                .unwrap_or_default();
            Err(format!("gds21 aborted on malformed data: {message}"))
        }
    }
}

// ============================================================================
// Elements
// ============================================================================

fn element_line(element: &GdsElement) -> Result<String, String> {
    match element {
        GdsElement::GdsBoundary(boundary) => boundary_line(boundary),
        GdsElement::GdsBox(record) => Ok(box_line(record)),
        GdsElement::GdsPath(path) => path_line(path),
        GdsElement::GdsTextElem(text) => Ok(text_line(text)),
        GdsElement::GdsStructRef(reference) => Ok(format!(
            "sref {} {}",
            reference.name,
            placement(&reference.xy, &reference.strans)
        )),
        GdsElement::GdsArrayRef(array) => array_line(array),
        GdsElement::GdsNode(_) => Err("NODE element has no KLayout counterpart".into()),
    }
}

// Layer and datatype numbers are read unsigned, as KLayout does.
fn layer(layer: i16, datatype: i16) -> String {
    format!("{}/{}", layer as u16, datatype as u16)
}

fn point(p: &GdsPoint) -> Point {
    (i64::from(p.x), i64::from(p.y))
}

fn join(points: &[Point]) -> String {
    let parts: Vec<String> = points.iter().map(|(x, y)| format!("{x},{y}")).collect();
    parts.join(" ")
}

fn boundary_line(boundary: &GdsBoundary) -> Result<String, String> {
    let mut points: Vec<Point> = boundary.xy.iter().map(point).collect();
    if points.len() > 1 && points.first() == points.last() {
        points.pop();
    }
    if points.len() < 3 {
        return Err(format!(
            "BOUNDARY on {} has fewer than three points",
            layer(boundary.layer, boundary.datatype)
        ));
    }
    Ok(format!(
        "polygon {} {}",
        layer(boundary.layer, boundary.datatype),
        join(&normalise(points))
    ))
}

// A BOX record is read as the bounding box of its points.
fn box_line(record: &GdsBox) -> String {
    let points: Vec<Point> = record.xy.iter().map(point).collect();
    let left = points.iter().map(|p| p.0).min().unwrap_or(0);
    let right = points.iter().map(|p| p.0).max().unwrap_or(0);
    let bottom = points.iter().map(|p| p.1).min().unwrap_or(0);
    let top = points.iter().map(|p| p.1).max().unwrap_or(0);
    let corners = vec![(left, bottom), (left, top), (right, top), (right, bottom)];
    format!(
        "polygon {} {}",
        layer(record.layer, record.boxtype),
        join(&normalise(corners))
    )
}

// Extensions follow the KLayout reader: explicit BGNEXTN and ENDEXTN win, and
// pathtypes 1 and 2 otherwise imply half the signed width. The printed type
// is derived from the resulting shape, so a pathtype 4 with zero extensions
// prints as type 0.
fn path_line(path: &GdsPath) -> Result<String, String> {
    let on = layer(path.layer, path.datatype);
    if path.xy.is_empty() {
        return Err(format!("PATH on {on} has no points"));
    }
    let kind = path.path_type.unwrap_or(0);
    if !matches!(kind, 0 | 1 | 2 | 4) {
        return Err(format!("PATH on {on} has unsupported pathtype {kind}"));
    }

    let signed = i64::from(path.width.unwrap_or(0));
    let implied = if kind == 1 || kind == 2 {
        signed / 2
    } else {
        0
    };
    let begin = path.begin_extn.map_or(implied, i64::from);
    let end = path.end_extn.map_or(implied, i64::from);
    let width = signed.abs();
    let printed = if kind == 1 {
        1
    } else if begin == 0 && end == 0 {
        0
    } else if begin == width / 2 && end == width / 2 {
        2
    } else {
        4
    };

    let points: Vec<Point> = path.xy.iter().map(point).collect();
    Ok(format!(
        "path {on} w={width} type={printed} ext={begin},{end} {}",
        join(&points)
    ))
}

// KLayout keeps text magnification as a size in database units and has no
// way to tell a MAG of zero from a missing one, so both print as 1.000.
fn text_line(text: &GdsTextElem) -> String {
    let strans = text.strans.clone().unwrap_or_default();
    let magnification = match strans.mag {
        Some(mag) if mag != 0.0 => mag,
        _ => 1.0,
    };
    format!(
        "text {} {},{} {} rot={} mirror={} mag={:.3}",
        layer(text.layer, text.texttype),
        text.xy.x,
        text.xy.y,
        quote(&text.string),
        rotation(strans.angle.unwrap_or(0.0)),
        u8::from(strans.reflected),
        magnification
    )
}

fn array_line(array: &GdsArrayRef) -> Result<String, String> {
    let [origin, column_end, row_end] = array.xy.each_ref().map(point);
    let column_span = (column_end.0 - origin.0, column_end.1 - origin.1);
    let row_span = (row_end.0 - origin.0, row_end.1 - origin.1);

    // COLROW is unsigned and a zero span collapses its axis to one
    let mut columns = i64::from((array.cols as u16).max(1));
    let mut rows = i64::from((array.rows as u16).max(1));
    if column_span == (0, 0) {
        columns = 1;
    }
    if row_span == (0, 0) {
        rows = 1;
    }

    let column_step = step(column_span, columns)
        .ok_or_else(|| format!("AREF of {} has an off-grid column vector", array.name))?;
    let row_step = step(row_span, rows)
        .ok_or_else(|| format!("AREF of {} has an off-grid row vector", array.name))?;

    Ok(format!(
        "aref {} {} cols={columns} rows={rows} col={},{} row={},{}",
        array.name,
        placement(&array.xy[0], &array.strans),
        column_step.0,
        column_step.1,
        row_step.0,
        row_step.1
    ))
}

fn step(span: Point, count: i64) -> Option<Point> {
    if span.0 % count != 0 || span.1 % count != 0 {
        return None;
    }
    Some((span.0 / count, span.1 / count))
}

// Absolute magnification and angle flags are ignored, as KLayout does.
fn placement(origin: &GdsPoint, strans: &Option<GdsStrans>) -> String {
    let strans = strans.clone().unwrap_or_default();
    format!(
        "{},{} rot={} mirror={} mag={:.3}",
        origin.x,
        origin.y,
        rotation(strans.angle.unwrap_or(0.0)),
        u8::from(strans.reflected),
        strans.mag.unwrap_or(1.0)
    )
}

fn rotation(angle: f64) -> i64 {
    ((angle + 0.5).floor() as i64).rem_euclid(360)
}

fn quote(text: &str) -> String {
    let mut out = String::with_capacity(text.len() + 2);
    out.push('"');
    for character in text.chars() {
        let code = u32::from(character);
        match character {
            '"' | '\\' => {
                out.push('\\');
                out.push(character);
            }
            ' '..='~' => out.push(character),
            _ if code < 0x100 => out.push_str(&format!("\\x{code:02x}")),
            _ => out.push_str(&format!("\\u{code:04x}")),
        }
    }
    out.push('"');
    out
}

// ============================================================================
// Polygon normal form
// ============================================================================

fn cross(a: Point, b: Point, c: Point) -> i128 {
    let (ax, ay) = (i128::from(a.0), i128::from(a.1));
    let (bx, by) = (i128::from(b.0), i128::from(b.1));
    let (cx, cy) = (i128::from(c.0), i128::from(c.1));
    (bx - ax) * (cy - by) - (by - ay) * (cx - bx)
}

// Repeats and collinear points (spikes too) are dropped, the hull is turned
// clockwise and rotated to start at the lowest x, then the lowest y. The
// Python side applies the same steps in the same order.
fn normalise(mut points: Vec<Point>) -> Vec<Point> {
    let mut kept: Vec<Point> = Vec::with_capacity(points.len());

    // closing point and repeats
    if points.len() > 1 && points.first() == points.last() {
        points.pop();
    }
    for p in points {
        if kept.last() != Some(&p) {
            kept.push(p);
        }
    }
    while kept.len() > 1 && kept.first() == kept.last() {
        kept.pop();
    }

    // collinear points
    let mut stack: Vec<Point> = Vec::with_capacity(kept.len());
    for p in kept {
        stack.push(p);
        while stack.len() >= 3 {
            let n = stack.len();
            if cross(stack[n - 3], stack[n - 2], stack[n - 1]) != 0 {
                break;
            }
            stack.remove(n - 2);
        }
    }
    while stack.len() >= 3 {
        let n = stack.len();
        if cross(stack[n - 2], stack[n - 1], stack[0]) == 0 {
            stack.pop();
        } else if cross(stack[n - 1], stack[0], stack[1]) == 0 {
            stack.remove(0);
        } else {
            break;
        }
    }

    // orientation and start point
    let n = stack.len();
    let area: i128 = (0..n)
        .map(|i| {
            let previous = stack[(i + n - 1) % n];
            let current = stack[i];
            i128::from(previous.0) * i128::from(current.1)
                - i128::from(current.0) * i128::from(previous.1)
        })
        .sum();
    if area > 0 {
        stack.reverse();
    }
    if let Some(start) = (0..n).min_by_key(|&i| stack[i]) {
        stack.rotate_left(start);
    }
    stack
}

// ============================================================================
// Tests
// ============================================================================

#[cfg(test)]
mod tests {
    use super::*;
    use gds21::GdsStruct;
    use std::path::PathBuf;
    use std::process::Command;

    fn kit_gds() -> PathBuf {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set");
        Path::new(&root).join("ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
    }

    fn strans(reflected: bool, mag: Option<f64>, angle: Option<f64>) -> Option<GdsStrans> {
        Some(GdsStrans {
            reflected,
            abs_mag: false,
            abs_angle: false,
            mag,
            angle,
        })
    }

    fn boundary(layer: i16, datatype: i16, points: &[(i32, i32)]) -> GdsElement {
        GdsBoundary {
            layer,
            datatype,
            xy: GdsPoint::vec(points),
            ..Default::default()
        }
        .into()
    }

    fn path(kind: Option<i16>, width: i32, begin: Option<i32>, end: Option<i32>) -> GdsElement {
        GdsPath {
            layer: 5,
            datatype: 0,
            xy: GdsPoint::vec(&[(0, 0), (0, 0), (0, 50), (0, 100), (50, 100)]),
            width: Some(width),
            path_type: kind,
            begin_extn: begin,
            end_extn: end,
            ..Default::default()
        }
        .into()
    }

    fn text(string: &str, strans: Option<GdsStrans>) -> GdsElement {
        GdsTextElem {
            string: string.into(),
            layer: 8,
            texttype: 25,
            xy: GdsPoint::new(3, 4),
            strans,
            ..Default::default()
        }
        .into()
    }

    // Every construct here must read the same in gds21 and KLayout.
    fn sample() -> GdsLibrary {
        let mut leaf = GdsStruct::new("LEAF");
        leaf.elems = vec![
            boundary(1, 0, &[(0, 0), (0, 10), (10, 10), (10, 0), (0, 0)]),
            boundary(1, 0, &[(0, 0), (0, 10), (10, 10), (10, 0), (0, 0)]),
            boundary(
                2,
                3,
                &[
                    (0, 0),
                    (20, 0),
                    (20, 0),
                    (40, 0),
                    (40, 10),
                    (20, 30),
                    (0, 10),
                    (0, 0),
                ],
            ),
            boundary(-25536, 1, &[(5, 5), (5, 15), (25, 15), (25, 5)]),
            boundary(
                6,
                0,
                &[(0, 0), (30, 0), (30, 5), (10, 5), (10, 20), (0, 20), (0, 0)],
            ),
            GdsBox {
                layer: 3,
                boxtype: 0,
                xy: [(0, 0), (0, 7), (9, 7), (9, 0), (0, 0)].map(|(x, y)| GdsPoint::new(x, y)),
                ..Default::default()
            }
            .into(),
            path(None, 10, None, None),
            path(Some(0), 11, None, None),
            path(Some(1), 10, None, None),
            path(Some(2), 11, None, None),
            path(Some(4), 10, Some(3), Some(7)),
            path(Some(4), 10, None, None),
            path(Some(2), 10, Some(1), None),
            text("A\"b\\c", strans(true, Some(0.2), Some(90.0))),
            text("plain", None),
            text("VDD", strans(false, Some(1.5), Some(270.0))),
        ];

        let mut top = GdsStruct::new("TOP");
        top.elems = vec![
            GdsStructRef {
                name: "LEAF".into(),
                xy: GdsPoint::new(100, 200),
                strans: strans(true, None, Some(-90.0)),
                ..Default::default()
            }
            .into(),
            GdsStructRef {
                name: "LEAF".into(),
                xy: GdsPoint::new(100, 200),
                strans: strans(false, Some(2.0), Some(30.0)),
                ..Default::default()
            }
            .into(),
            GdsStructRef {
                name: "GHOST".into(),
                xy: GdsPoint::new(1, 2),
                ..Default::default()
            }
            .into(),
            GdsArrayRef {
                name: "LEAF".into(),
                xy: [
                    GdsPoint::new(0, 0),
                    GdsPoint::new(300, 0),
                    GdsPoint::new(0, 500),
                ],
                cols: 3,
                rows: 5,
                strans: strans(false, None, Some(180.0)),
                ..Default::default()
            }
            .into(),
            GdsArrayRef {
                name: "LEAF".into(),
                xy: [
                    GdsPoint::new(0, 0),
                    GdsPoint::new(30, 0),
                    GdsPoint::new(0, 50),
                ],
                cols: 1,
                rows: 1,
                ..Default::default()
            }
            .into(),
            GdsArrayRef {
                name: "LEAF".into(),
                xy: [
                    GdsPoint::new(0, 0),
                    GdsPoint::new(0, 0),
                    GdsPoint::new(0, 50),
                ],
                cols: 4,
                rows: 2,
                ..Default::default()
            }
            .into(),
        ];

        let mut library = GdsLibrary::new("SAMPLE");
        library.structs = vec![top, leaf];
        library
    }

    fn bytes(library: &GdsLibrary) -> Vec<u8> {
        let mut out = Vec::new();
        library.write(&mut out).expect("gds21 write");
        out
    }

    fn scratch(name: &str) -> PathBuf {
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../build/geom-dump-test");
        std::fs::create_dir_all(&dir).expect("scratch directory");
        dir.join(name)
    }

    fn klayout_dump(path: &Path) -> String {
        let python = std::env::var("PYTHON_EXE").unwrap_or_else(|_| "python3".into());
        let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../scripts/gds_dump.py");
        let output = Command::new(&python)
            .arg(&script)
            .arg(path)
            .output()
            .unwrap_or_else(|error| panic!("cannot run {python}: {error}"));
        assert!(
            output.status.success(),
            "gds_dump.py failed: {}",
            String::from_utf8_lossy(&output.stderr)
        );
        String::from_utf8(output.stdout).expect("utf-8 dump")
    }

    #[test]
    fn dump_is_deterministic() {
        let data = bytes(&sample());
        let first = dump_bytes(&data).expect("first dump");
        let second = dump_bytes(&data).expect("second dump");
        assert_eq!(first, second);
        assert_eq!(first, dump_library(&sample()).unwrap());
    }

    #[test]
    fn dump_lines() {
        let text = dump_bytes(&bytes(&sample())).unwrap();
        let expected = [
            "dbu_nm 1.000",
            "cell GHOST",
            "cell LEAF",
            "  polygon 1/0 0,0 0,10 10,10 10,0",
            "  polygon 1/0 0,0 0,10 10,10 10,0",
            "  polygon 2/3 0,0 0,10 20,30 40,10 40,0",
            "  polygon 40000/1 5,5 5,15 25,15 25,5",
            "  polygon 3/0 0,0 0,7 9,7 9,0",
            "  path 5/0 w=10 type=1 ext=5,5 0,0 0,0 0,50 0,100 50,100",
            "  path 5/0 w=10 type=4 ext=3,7 0,0 0,0 0,50 0,100 50,100",
            "  path 5/0 w=10 type=4 ext=1,5 0,0 0,0 0,50 0,100 50,100",
            "  path 5/0 w=11 type=2 ext=5,5 0,0 0,0 0,50 0,100 50,100",
            "  text 8/25 3,4 \"A\\\"b\\\\c\" rot=90 mirror=1 mag=0.200",
            "  text 8/25 3,4 \"plain\" rot=0 mirror=0 mag=1.000",
            "cell TOP",
            "  aref LEAF 0,0 rot=0 mirror=0 mag=1.000 cols=1 rows=2 col=0,0 row=0,25",
            "  aref LEAF 0,0 rot=0 mirror=0 mag=1.000 cols=1 rows=1 col=30,0 row=0,50",
            "  aref LEAF 0,0 rot=180 mirror=0 mag=1.000 cols=3 rows=5 col=100,0 row=0,100",
            "  sref GHOST 1,2 rot=0 mirror=0 mag=1.000",
            "  sref LEAF 100,200 rot=270 mirror=1 mag=1.000",
            "  sref LEAF 100,200 rot=30 mirror=0 mag=2.000",
        ];
        let lines: Vec<&str> = text.lines().collect();
        for line in expected {
            assert!(lines.contains(&line), "missing line {line:?} in\n{text}");
        }
        assert_eq!(
            lines
                .iter()
                .filter(|line| line.starts_with("  polygon 1/0 "))
                .count(),
            2
        );
    }

    #[test]
    fn normal_form() {
        let ccw = vec![(10, 0), (10, 10), (0, 10), (0, 0), (5, 0)];
        assert_eq!(normalise(ccw), vec![(0, 0), (0, 10), (10, 10), (10, 0)]);
        let spike = vec![(0, 0), (0, 10), (10, 10), (10, 0), (20, 0), (10, 0)];
        assert_eq!(normalise(spike), vec![(0, 0), (0, 10), (10, 10), (10, 0)]);
        assert_eq!(rotation(-90.0), 270);
        assert_eq!(rotation(359.6), 0);
    }

    #[test]
    fn garbled_input_is_an_error() {
        assert!(dump_bytes(&[0x47, 0x44, 0x53, 0x21, 0x9c, 0x03]).is_err());
        assert!(dump_bytes(&[]).is_err());

        let data = bytes(&sample());
        assert!(dump_bytes(&data[..data.len() / 2]).is_err());

        // HEADER, BGNLIB, then a LIBNAME of zero length, which gds21 indexes past
        let mut crafted = vec![0x00, 0x06, 0x00, 0x02, 0x00, 0x05, 0x00, 0x1c, 0x01, 0x02];
        crafted.extend([0u8; 24]);
        crafted.extend([0x00, 0x04, 0x02, 0x06]);
        assert!(dump_bytes(&crafted).is_err());

        let missing = Path::new("/nonexistent/readback/missing.gds");
        let error = dump_gds(missing).unwrap_err();
        assert!(error.contains("missing.gds"), "{error}");
    }

    #[test]
    fn unsupported_records_are_errors() {
        let mut library = sample();
        library.structs[1].elems.push(
            GdsPath {
                layer: 5,
                datatype: 0,
                xy: GdsPoint::vec(&[(0, 0), (9, 0)]),
                path_type: Some(3),
                ..Default::default()
            }
            .into(),
        );
        assert!(dump_library(&library).is_err());

        let mut library = sample();
        library.structs[1]
            .elems
            .push(boundary(1, 0, &[(0, 0), (5, 5), (0, 0)]));
        assert!(dump_library(&library).is_err());

        let mut library = sample();
        library.structs.push(GdsStruct::new("LEAF"));
        assert!(dump_library(&library).is_err());

        let mut library = sample();
        library.structs[0].elems.push(
            GdsArrayRef {
                name: "LEAF".into(),
                xy: [
                    GdsPoint::new(0, 0),
                    GdsPoint::new(10, 0),
                    GdsPoint::new(0, 10),
                ],
                cols: 3,
                rows: 1,
                ..Default::default()
            }
            .into(),
        );
        assert!(dump_library(&library).is_err());
    }

    #[test]
    fn sample_agrees_with_klayout() {
        let file = scratch("sample.gds");
        std::fs::write(&file, bytes(&sample())).unwrap();
        assert_eq!(dump_gds(&file).unwrap(), klayout_dump(&file));
    }

    #[test]
    fn kit_library_is_deterministic() {
        let kit = kit_gds();
        let first = dump_gds(&kit).expect("kit GDS must be readable");
        assert_eq!(first, dump_gds(&kit).unwrap());
        assert!(first.starts_with("dbu_nm 1.000\n"));
    }

    // every construct of the project's own writer, read back by both readers
    fn own_writer_library() -> crate::Library {
        use crate::{Cell, InstanceArray, Layer, Orientation, Point, Rect, Transform};
        let mut leaf = Cell::new("leaf");
        leaf.net_rect(Layer::new(8, 0), Rect::new(0, 0, 480, 160), "A");
        leaf.polygon(Layer::new(1, 0), vec![Point::new(0, 0), Point::new(0, 300), Point::new(200, 300), Point::new(200, 150), Point::new(400, 150), Point::new(400, 0)], None);
        leaf.path(Layer::new(10, 0), vec![Point::new(0, 500), Point::new(600, 500), Point::new(600, 900)], 200, 100, Some("B"));
        leaf.label(Layer::new(8, 25), Point::new(240, 80), "A");

        let mut top = Cell::new("top");
        for (i, orientation) in Orientation::ALL.iter().enumerate() {
            top.place("leaf", Transform::new(2000 * i as i64, 0, *orientation));
        }
        top.array(InstanceArray {
            cell: "leaf".into(),
            transform: Transform::new(0, 5000, Orientation::MX),
            columns: 4,
            rows: 3,
            column_step: Point::new(960, 0),
            row_step: Point::new(0, 3780),
        });
        let mut library = crate::Library::new("selftest");
        library.add(leaf);
        library.add(top);
        library
    }

    #[test]
    fn own_writer_agrees_with_klayout() {
        let file = scratch("own_writer.gds");
        crate::gds::write(&own_writer_library(), &file).unwrap();
        let ours = dump_gds(&file).unwrap();
        assert_eq!(ours, klayout_dump(&file));
        assert_eq!(ours.matches("  sref leaf").count(), 8);
        assert_eq!(ours.matches("  aref leaf").count(), 1);
        assert_eq!(ours.matches("  path 10/0").count(), 1);
    }
}
