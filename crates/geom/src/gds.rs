// ==============================================================================
// gds.rs  GDSII stream writer
// ==============================================================================

use std::io::Write;
use std::path::Path;

use crate::cell::{Cell, Library};
use crate::shapes::{Geometry, Point};
use crate::transform::Transform;

// record types, with their data type in the low byte
const HEADER: u16 = 0x0002;
const BGNLIB: u16 = 0x0102;
const LIBNAME: u16 = 0x0206;
const UNITS: u16 = 0x0305;
const ENDLIB: u16 = 0x0400;
const BGNSTR: u16 = 0x0502;
const STRNAME: u16 = 0x0606;
const ENDSTR: u16 = 0x0700;
const BOUNDARY: u16 = 0x0800;
const PATH: u16 = 0x0900;
const SREF: u16 = 0x0A00;
const AREF: u16 = 0x0B00;
const TEXT: u16 = 0x0C00;
const LAYER: u16 = 0x0D02;
const DATATYPE: u16 = 0x0E02;
const WIDTH: u16 = 0x0F03;
const XY: u16 = 0x1003;
const ENDEL: u16 = 0x1100;
const SNAME: u16 = 0x1206;
const COLROW: u16 = 0x1302;
const TEXTTYPE: u16 = 0x1602;
const STRING: u16 = 0x1906;
const STRANS: u16 = 0x1A01;
const ANGLE: u16 = 0x1C05;
const PATHTYPE: u16 = 0x2102;
const BGNEXTN: u16 = 0x3003;
const ENDEXTN: u16 = 0x3103;

// Fixed stamp so that a rebuilt file is byte-equal to the last one.
const STAMP: [i16; 12] = [2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0];

struct Stream {
    bytes: Vec<u8>,
}

impl Stream {
    fn record(&mut self, kind: u16, data: &[u8]) {
        let length = (data.len() + 4) as u16;
        self.bytes.extend_from_slice(&length.to_be_bytes());
        self.bytes.extend_from_slice(&kind.to_be_bytes());
        self.bytes.extend_from_slice(data);
    }

    fn empty(&mut self, kind: u16) {
        self.record(kind, &[]);
    }

    fn int2(&mut self, kind: u16, values: &[i16]) {
        let data: Vec<u8> = values.iter().flat_map(|v| v.to_be_bytes()).collect();
        self.record(kind, &data);
    }

    fn int4(&mut self, kind: u16, values: &[i32]) {
        let data: Vec<u8> = values.iter().flat_map(|v| v.to_be_bytes()).collect();
        self.record(kind, &data);
    }

    fn real8(&mut self, kind: u16, values: &[f64]) {
        let data: Vec<u8> = values.iter().flat_map(|v| gds_real(*v).to_be_bytes()).collect();
        self.record(kind, &data);
    }

    fn string(&mut self, kind: u16, text: &str) {
        let mut data = text.as_bytes().to_vec();
        if data.len() % 2 == 1 {
            data.push(0);
        }
        self.record(kind, &data);
    }

    fn xy(&mut self, points: &[Point]) -> Result<(), String> {
        let mut values = Vec::with_capacity(points.len() * 2);
        for p in points {
            values.push(i32::try_from(p.x).map_err(|_| format!("x {} out of GDS range", p.x))?);
            values.push(i32::try_from(p.y).map_err(|_| format!("y {} out of GDS range", p.y))?);
        }
        self.int4(XY, &values);
        Ok(())
    }

    fn strans(&mut self, t: &Transform) {
        let (mirror, angle) = t.orientation.gds();
        if mirror || angle != 0 {
            self.int2(STRANS, &[if mirror { i16::MIN } else { 0 }]);
            if angle != 0 {
                self.real8(ANGLE, &[angle as f64]);
            }
        }
    }
}

/// Excess-64 base-16 real of the GDSII format, truncated as most writers do.
pub fn gds_real(value: f64) -> u64 {
    if value == 0.0 {
        return 0;
    }
    let sign: u64 = if value < 0.0 { 1 << 63 } else { 0 };
    let mut scaled = value.abs();
    let mut exponent: i32 = 0;
    while scaled >= 1.0 {
        scaled /= 16.0;
        exponent += 1;
    }
    while scaled < 1.0 / 16.0 {
        scaled *= 16.0;
        exponent -= 1;
    }

    // exact integer mantissa, because f64 cannot hold 56 bits
    let bits = value.abs().to_bits();
    let binary_exponent = ((bits >> 52) & 0x7ff) as i32 - 1075;
    let significand = ((bits & ((1u64 << 52) - 1)) | (1u64 << 52)) as u128;
    let shift = binary_exponent + 56 - 4 * exponent;
    let mantissa = if shift >= 0 { significand << shift } else { significand >> (-shift) } as u64;
    sign | (((exponent + 64) as u64) << 56) | (mantissa & 0x00FF_FFFF_FFFF_FFFF)
}

fn write_cell(stream: &mut Stream, cell: &Cell) -> Result<(), String> {
    stream.int2(BGNSTR, &STAMP);
    stream.string(STRNAME, &cell.name);

    for shape in &cell.shapes {
        let layer = [shape.layer.layer];
        let datatype = [shape.layer.datatype];
        match &shape.geometry {
            Geometry::Rect(r) => {
                stream.empty(BOUNDARY);
                stream.int2(LAYER, &layer);
                stream.int2(DATATYPE, &datatype);
                let [a, b, c, d] = r.corners();
                stream.xy(&[a, b, c, d, a])?;
                stream.empty(ENDEL);
            }
            Geometry::Polygon(points) => {
                if points.len() < 3 {
                    return Err(format!("{}: polygon with {} points", cell.name, points.len()));
                }
                stream.empty(BOUNDARY);
                stream.int2(LAYER, &layer);
                stream.int2(DATATYPE, &datatype);
                let mut closed = points.clone();
                closed.push(points[0]);
                stream.xy(&closed)?;
                stream.empty(ENDEL);
            }
            Geometry::Path { points, width, extension } => {
                stream.empty(PATH);
                stream.int2(LAYER, &layer);
                stream.int2(DATATYPE, &datatype);
                stream.int2(PATHTYPE, &[4]);
                stream.int4(WIDTH, &[*width as i32]);
                stream.int4(BGNEXTN, &[*extension as i32]);
                stream.int4(ENDEXTN, &[*extension as i32]);
                stream.xy(points)?;
                stream.empty(ENDEL);
            }
        }
    }

    for label in &cell.labels {
        stream.empty(TEXT);
        stream.int2(LAYER, &[label.layer.layer]);
        stream.int2(TEXTTYPE, &[label.layer.datatype]);
        stream.xy(&[label.at])?;
        stream.string(STRING, &label.text);
        stream.empty(ENDEL);
    }

    for instance in &cell.instances {
        stream.empty(SREF);
        stream.string(SNAME, &instance.cell);
        stream.strans(&instance.transform);
        stream.xy(&[instance.transform.offset])?;
        stream.empty(ENDEL);
    }

    for array in &cell.arrays {
        let origin = array.transform.offset;
        let columns = array.columns as i64;
        let rows = array.rows as i64;
        let column_end = Point::new(origin.x + columns * array.column_step.x, origin.y + columns * array.column_step.y);
        let row_end = Point::new(origin.x + rows * array.row_step.x, origin.y + rows * array.row_step.y);
        stream.empty(AREF);
        stream.string(SNAME, &array.cell);
        stream.strans(&array.transform);
        stream.int2(COLROW, &[array.columns as i16, array.rows as i16]);
        stream.xy(&[origin, column_end, row_end])?;
        stream.empty(ENDEL);
    }

    stream.empty(ENDSTR);
    Ok(())
}

/// Cells are written in library order, so children should come first.
pub fn to_bytes(library: &Library) -> Result<Vec<u8>, String> {
    library.check()?;
    let mut stream = Stream { bytes: Vec::new() };
    stream.int2(HEADER, &[600]);
    stream.int2(BGNLIB, &STAMP);
    stream.string(LIBNAME, &library.name);
    stream.real8(UNITS, &[1e-3, 1e-9]);
    for cell in &library.cells {
        write_cell(&mut stream, cell)?;
    }
    stream.empty(ENDLIB);
    Ok(stream.bytes)
}

pub fn write(library: &Library, path: &Path) -> Result<(), String> {
    let bytes = to_bytes(library)?;
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|e| format!("{}: {e}", parent.display()))?;
    }
    let mut file = std::fs::File::create(path).map_err(|e| format!("{}: {e}", path.display()))?;
    file.write_all(&bytes).map_err(|e| format!("{}: {e}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn real8_of_known_values() {
        assert_eq!(gds_real(1.0), 0x4110_0000_0000_0000);
        assert_eq!(gds_real(1e-3), 0x3E41_8937_4BC6_A7F0);
        assert_eq!(gds_real(1e-9), 0x3944_B82F_A09B_5A54);
        assert_eq!(gds_real(-2.0), 0xC120_0000_0000_0000);
        assert_eq!(gds_real(0.0), 0);
    }
}
