// ==============================================================================
// builders.rs  rule-aware spacing, enclosure and cut arrays
// ==============================================================================

use crate::shapes::{Coord, Rect};

/// Rounds down to the manufacturing grid.
pub fn snap_down(value: Coord, grid: Coord) -> Coord {
    value.div_euclid(grid) * grid
}

pub fn snap_up(value: Coord, grid: Coord) -> Coord {
    -snap_down(-value, grid)
}

/// The outer shape that encloses `inner` by `x` on the left and right and `y` below and above.
pub fn enclose(inner: &Rect, x: Coord, y: Coord) -> Rect {
    inner.grow(x, y)
}

/// A rectangle of the given size whose left edge is `space` right of `anchor`, bottom at `y0`.
pub fn right_of(anchor: &Rect, space: Coord, width: Coord, y0: Coord, height: Coord) -> Rect {
    Rect::new(anchor.x1 + space, y0, anchor.x1 + space + width, y0 + height)
}

/// A rectangle of the given size whose bottom edge is `space` above `anchor`, left at `x0`.
pub fn above(anchor: &Rect, space: Coord, height: Coord, x0: Coord, width: Coord) -> Rect {
    Rect::new(x0, anchor.y1 + space, x0 + width, anchor.y1 + space + height)
}

#[derive(Clone, Copy, Debug)]
pub struct CutRule {
    pub size: Coord,
    pub space: Coord,
    /// Least enclosure of the cut by the region it fills, on every side.
    pub enclosure: Coord,
    pub grid: Coord,
}

/// How many cuts fit along `length` with the rule's enclosure at both ends.
pub fn cut_count(length: Coord, rule: &CutRule) -> usize {
    let usable = length - 2 * rule.enclosure;
    if usable < rule.size {
        return 0;
    }
    ((usable - rule.size) / (rule.size + rule.space) + 1) as usize
}

/// Fills `region` with the most cuts that meet the rule, centred and on the grid.
/// An empty result means the region is too small for a single cut.
pub fn cut_array(region: &Rect, rule: &CutRule) -> Vec<Rect> {
    let columns = cut_count(region.width(), rule);
    let rows = cut_count(region.height(), rule);
    let pitch = rule.size + rule.space;
    let span_x = columns as Coord * pitch - rule.space;
    let span_y = rows as Coord * pitch - rule.space;
    let x_start = snap_down(region.x0 + (region.width() - span_x) / 2, rule.grid).max(region.x0 + rule.enclosure);
    let y_start = snap_down(region.y0 + (region.height() - span_y) / 2, rule.grid).max(region.y0 + rule.enclosure);
    let mut cuts = Vec::with_capacity(columns * rows);
    for row in 0..rows as Coord {
        for column in 0..columns as Coord {
            let x0 = x_start + column * pitch;
            let y0 = y_start + row * pitch;
            cuts.push(Rect::new(x0, y0, x0 + rule.size, y0 + rule.size));
        }
    }
    cuts
}

/// Pairs of shapes that are apart but closer than `space`.
pub fn space_violations(shapes: &[Rect], space: Coord) -> Vec<(usize, usize)> {
    let mut found = Vec::new();
    for i in 0..shapes.len() {
        for j in i + 1..shapes.len() {
            let gap = shapes[i].gap(&shapes[j]);
            if gap > 0.0 && gap < space as f64 {
                found.push((i, j));
            }
        }
    }
    found
}

/// True when `outer` encloses `inner` by at least `margin` on every side.
pub fn encloses_by(outer: &Rect, inner: &Rect, margin: Coord) -> bool {
    outer.encloses(&inner.grow(margin, margin))
}

/// Shapes narrower than `width` in either direction.
pub fn width_violations(shapes: &[Rect], width: Coord) -> Vec<usize> {
    shapes.iter().enumerate().filter(|(_, r)| r.width() < width || r.height() < width).map(|(i, _)| i).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    const CONT: CutRule = CutRule { size: 160, space: 180, enclosure: 70, grid: 5 };

    #[test]
    fn cut_array_fills_exactly_at_the_limit() {
        // two cuts need 2*70 + 2*160 + 180 = 640
        let region = Rect::new(0, 0, 300, 640);
        let cuts = cut_array(&region, &CONT);
        assert_eq!(cuts.len(), 2);
        assert!(space_violations(&cuts, CONT.space).is_empty());
        assert_eq!(cuts[1].y0 - cuts[0].y1, CONT.space);
        for cut in &cuts {
            assert!(encloses_by(&region, cut, CONT.enclosure));
        }
    }

    #[test]
    fn cut_array_one_short_of_the_limit_drops_a_cut() {
        let cuts = cut_array(&Rect::new(0, 0, 300, 639), &CONT);
        assert_eq!(cuts.len(), 1);
        for cut in &cuts {
            assert!(encloses_by(&Rect::new(0, 0, 300, 639), cut, CONT.enclosure));
        }
    }

    #[test]
    fn cut_array_too_small_region_is_empty() {
        assert!(cut_array(&Rect::new(0, 0, 299, 300), &CONT).is_empty());
        assert_eq!(cut_array(&Rect::new(0, 0, 300, 300), &CONT).len(), 1);
    }

    #[test]
    fn cuts_land_on_grid() {
        let cuts = cut_array(&Rect::new(3, 7, 1013, 1017), &CONT);
        assert!(!cuts.is_empty());
        for cut in &cuts {
            assert_eq!(cut.x0 % CONT.grid, 0);
            assert_eq!(cut.y0 % CONT.grid, 0);
            assert!(encloses_by(&Rect::new(3, 7, 1013, 1017), cut, CONT.enclosure));
        }
    }

    #[test]
    fn spacing_builder_meets_rule_exactly() {
        let a = Rect::new(0, 0, 160, 500);
        let b = right_of(&a, 180, 160, 0, 500);
        assert_eq!(b.x0 - a.x1, 180);
        assert!(space_violations(&[a, b], 180).is_empty());
        assert_eq!(space_violations(&[a, b.moved(-1, 0)], 180), vec![(0, 1)]);
        let c = above(&a, 180, 160, 0, 160);
        assert!(space_violations(&[a, c], 180).is_empty());
        assert_eq!(space_violations(&[c.moved(0, -1), a], 180), vec![(0, 1)]);
    }

    #[test]
    fn enclosure_builder_meets_rule_exactly() {
        let cut = Rect::new(0, 0, 160, 160);
        let metal = enclose(&cut, 0, 50);
        assert!(encloses_by(&enclose(&cut, 70, 70), &cut, 70));
        assert!(!encloses_by(&enclose(&cut, 69, 70), &cut, 70));
        assert_eq!(metal.height(), 260);
        assert_eq!(metal.width(), 160);
    }

    #[test]
    fn diagonal_gap_counts_as_corner_distance() {
        let a = Rect::new(0, 0, 100, 100);
        let b = Rect::new(230, 230, 300, 300);
        assert!(space_violations(&[a, b], 180).is_empty());
        assert_eq!(space_violations(&[a, b.moved(-40, -40)], 180).len(), 1);
    }

    #[test]
    fn width_check_flags_just_under() {
        let shapes = [Rect::new(0, 0, 160, 400), Rect::new(0, 0, 159, 400)];
        assert_eq!(width_violations(&shapes, 160), vec![1]);
    }

    #[test]
    fn snapping() {
        assert_eq!(snap_down(7, 5), 5);
        assert_eq!(snap_down(-7, 5), -10);
        assert_eq!(snap_up(7, 5), 10);
        assert_eq!(snap_up(-7, 5), -5);
    }
}
