//! The cap_cmim unit array: equal units in common centroid, their groups routed to ports, and
//! a ring of dummy units around them.

use std::collections::BTreeSet;

use crate::device::{cmim_core, CmimParams};
use crate::geom::{grid_floor, Point, Rect};
use crate::layout::Port;
use crate::netlist::{microns, Subckt};
use crate::prim::{spread, Drawing, PrimError};
use crate::tech::*;
use crate::views::CellViews;

/// Most groups in one array. Each column routes every group of its top net and the dummies on
/// its own Metal4 track under the units, and five tracks fit under the smallest unit.
pub const MAX_GROUPS: usize = 4;

/// Most units of all groups together. The sign-off extracts an array of this many units and its
/// dummies in about a minute, and the plan's largest array has 404.
pub const MAX_UNITS: i64 = 512;

/// Name of the port that the dummy units and the shield over the buses are tied to.
pub const SHIELD: &str = "VSS";

/// A group of units that forms one capacitor: its name, which is the port of its bottom plates,
/// its unit count and the port of its top plates, which groups may share.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CapGroup {
    name: String,
    units: i64,
    top: String,
}

impl CapGroup {
    /// Checks a group. Names are capital letters and digits, starting with a letter.
    pub fn new(name: &str, units: i64, top: &str) -> Result<Self, PrimError> {
        for text in [name, top] {
            let mut letters = text.chars();
            let sound = letters.next().is_some_and(|first| first.is_ascii_uppercase())
                && letters.all(|letter| letter.is_ascii_uppercase() || letter.is_ascii_digit());
            if !sound || text == SHIELD {
                return Err(PrimError::PortName { name: text.to_string() });
            }
        }
        if units < 1 {
            return Err(PrimError::Zero { what: "unit count of a group" });
        }
        Ok(CapGroup { name: name.to_string(), units, top: top.to_string() })
    }

    /// Port of the bottom plates, which names the group.
    pub fn name(&self) -> &str {
        &self.name
    }

    /// Units of the group.
    pub fn units(&self) -> i64 {
        self.units
    }

    /// Port of the top plates.
    pub fn top(&self) -> &str {
        &self.top
    }
}

/// An array of equal cap_cmim units in groups that share one centroid, with a ring of dummy
/// units around it.
///
/// Each group's bottom plates (Metal5) are joined on Metal4 tracks under the units and a Metal3
/// bus under the array, and the bus lies under a Metal5 shield on VSS, so that the array's
/// bottom-plate nets can be routed on to their drivers shielded from the top plates. The top
/// plates (TopMetal1) of every group of one top net are joined on a TopMetal2 line over each of
/// their columns. There may be one or two top nets. With two, the columns alternate between them
/// as ABBA, and the lines of the first rise to a bus over the array, those of the second to one
/// under it. Every group is point-symmetric about the centre of the array, so all groups share
/// one centroid. The constructors are the only way to build one:
///
/// ```
/// use ibaprim::prim::caparray::CapArrayParams;
///
/// let groups = [("CA", 4, "TA"), ("CB", 4, "TB")];
/// let params = CapArrayParams::from_sizes(5_000, 5_000, &groups).unwrap();
/// assert_eq!(params.name(), "caparray_5x5_ta_ca4_tb_cb4");
/// assert!(CapArrayParams::from_sizes(5_000, 5_000, &[("CA", 3, "TA"), ("CB", 4, "TB")]).is_err());
/// ```
///
/// The fields are private, so a struct literal outside the crate does not compile:
///
/// ```compile_fail
/// use ibaprim::device::CmimParams;
/// use ibaprim::prim::caparray::CapArrayParams;
///
/// let params = CapArrayParams { unit: CmimParams::new(5_000, 5_000).unwrap(), groups: Vec::new() };
/// ```
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CapArrayParams {
    unit: CmimParams,
    groups: Vec<CapGroup>,
}

impl CapArrayParams {
    /// Checks an array of the unit `unit` and the groups in port order.
    ///
    /// It refuses no group or more than 4, a repeated name or one that is also a top net, more
    /// than two top nets, a group of more than 5625 µm² of MIM, more than 512 units in all, and
    /// groups that cannot share a centroid: with two top nets every count must be even, and with
    /// one at most one count may be odd, whose odd unit takes the centre.
    pub fn new(unit: CmimParams, groups: Vec<CapGroup>) -> Result<Self, PrimError> {
        if groups.is_empty() {
            return Err(PrimError::Zero { what: "group count" });
        }
        if groups.len() > MAX_GROUPS {
            return Err(PrimError::GroupsAboveMax { groups: groups.len() });
        }
        let tops: BTreeSet<&str> = groups.iter().map(|group| group.top.as_str()).collect();
        for (index, group) in groups.iter().enumerate() {
            if groups[..index].iter().any(|other| other.name == group.name) || tops.contains(group.name.as_str()) {
                return Err(PrimError::PortName { name: group.name.clone() });
            }
        }
        if tops.len() > 2 {
            return Err(PrimError::TopsAboveMax { tops: tops.len() });
        }
        let unit_area = unit.width() * unit.length();
        if let Some(group) = groups.iter().find(|group| group.units * unit_area > MIM_MAX_AREA_NM2) {
            return Err(PrimError::GroupArea { group: group.name.clone(), area_nm2: group.units * unit_area });
        }
        let total: i64 = groups.iter().map(|group| group.units).sum();
        if total > MAX_UNITS {
            return Err(PrimError::UnitsAboveMax { units: total });
        }
        let odd: Vec<&CapGroup> = groups.iter().filter(|group| group.units % 2 == 1).collect();
        if (tops.len() == 2 && !odd.is_empty()) || odd.len() > 1 {
            return Err(PrimError::CentroidGroup { group: odd.last().unwrap().name.clone() });
        }
        Ok(CapArrayParams { unit, groups })
    }

    /// Checks the unit of `width` by `length` nm with the cap_cmim constructor first, and takes
    /// the groups as (name, units, top net).
    pub fn from_sizes(width: i64, length: i64, groups: &[(&str, i64, &str)]) -> Result<Self, PrimError> {
        let unit = CmimParams::new(width, length)?;
        let groups: Result<Vec<CapGroup>, PrimError> =
            groups.iter().map(|(name, units, top)| CapGroup::new(name, *units, top)).collect();
        CapArrayParams::new(unit, groups?)
    }

    /// The unit capacitor.
    pub fn unit(&self) -> CmimParams {
        self.unit
    }

    /// The groups in port order.
    pub fn groups(&self) -> &[CapGroup] {
        &self.groups
    }

    /// Top nets in the order of their first group.
    pub fn tops(&self) -> Vec<&str> {
        let mut tops: Vec<&str> = Vec::new();
        for group in &self.groups {
            if !tops.contains(&group.top.as_str()) {
                tops.push(&group.top);
            }
        }
        tops
    }

    /// Port names: the top nets, the groups and VSS.
    pub fn port_names(&self) -> Vec<String> {
        let mut names: Vec<String> = self.tops().iter().map(|top| top.to_string()).collect();
        names.extend(self.groups.iter().map(|group| group.name.clone()));
        names.push(SHIELD.to_string());
        names
    }

    /// Cell name such as caparray_5x5_xp_cinp200_cfbp2_xn_cinn200_cfbn2: the unit, then each top
    /// net with its groups and their units.
    pub fn name(&self) -> String {
        let unit = self.unit.name();
        let mut name = format!("caparray_{}", unit.trim_start_matches("cmim_"));
        for top in self.tops() {
            name.push_str(&format!("_{}", top.to_lowercase()));
            for group in self.groups.iter().filter(|group| group.top == top) {
                name.push_str(&format!("_{}{}", group.name.to_lowercase(), group.units));
            }
        }
        name
    }

    /// Columns and rows of units inside the dummy ring, chosen for the squarest array that holds
    /// every group: with two top nets a whole number of ABBA column sets, and with one an odd
    /// size both ways when a group has an odd count.
    pub fn grid(&self) -> (usize, usize) {
        let (pitch_x, pitch_y) = pitches(self.unit);
        let tops = self.tops();
        let needed: Vec<i64> = tops
            .iter()
            .map(|top| self.groups.iter().filter(|group| group.top == *top).map(|g| g.units).sum())
            .collect();
        let most = *needed.iter().max().unwrap();
        let odd = self.groups.iter().any(|group| group.units % 2 == 1);
        let mut best: Option<((i64, i64), (usize, usize))> = None;
        for columns in 1..=most.max(4) * 4 {
            let per_column = if tops.len() == 2 {
                if columns % 4 != 0 {
                    continue;
                }
                2
            } else {
                1
            };
            let mut rows = (most * per_column + columns - 1) / columns;
            if odd {
                if columns % 2 == 0 {
                    continue;
                }
                if rows % 2 == 0 {
                    rows += 1;
                }
            }
            let side = (columns * pitch_x).max(rows * pitch_y);
            let key = (side, columns * rows);
            if best.is_none_or(|(best_key, _)| key < best_key) {
                best = Some((key, (columns as usize, rows as usize)));
            }
        }
        best.unwrap().1
    }

    /// The group of each place of the grid, columns left to right in each row from the bottom,
    /// None for a dummy.
    pub fn placement(&self) -> Vec<Vec<Option<usize>>> {
        let (columns, rows) = self.grid();
        let (pitch_x, pitch_y) = pitches(self.unit);
        let tops = self.tops();
        let side = |column: usize| -> usize {
            if tops.len() == 2 && matches!(column % 4, 1 | 2) {
                1
            } else {
                0
            }
        };
        let mut grid = vec![vec![None; columns]; rows];
        for (top_index, top) in tops.iter().enumerate() {
            // Places of this top net, the nearest to the centre first
            let mut places: Vec<(usize, usize)> = (0..rows)
                .flat_map(|row| (0..columns).map(move |column| (column, row)))
                .filter(|&(column, _)| side(column) == top_index)
                .collect();
            let distance = |&(column, row): &(usize, usize)| {
                let dx = (2 * column as i64 - (columns as i64 - 1)) * pitch_x;
                let dy = (2 * row as i64 - (rows as i64 - 1)) * pitch_y;
                (dx * dx + dy * dy, row, column)
            };
            places.sort_by_key(distance);
            let partner = |(column, row): (usize, usize)| (columns - 1 - column, rows - 1 - row);
            let mut pairs = Vec::new();
            let mut centre = None;
            let mut taken = BTreeSet::new();
            for &place in &places {
                if taken.contains(&place) {
                    continue;
                }
                taken.insert(place);
                taken.insert(partner(place));
                if partner(place) == place {
                    centre = Some(place);
                } else {
                    pairs.push(place);
                }
            }

            let members: Vec<usize> = (0..self.groups.len()).filter(|&index| self.groups[index].top == *top).collect();
            if let Some(&odd) = members.iter().find(|&&index| self.groups[index].units % 2 == 1) {
                let (column, row) = centre.expect("an odd group has the centre");
                grid[row][column] = Some(odd);
            }
            let counts: Vec<i64> = members.iter().map(|&index| self.groups[index].units / 2).collect();
            for (&place, member) in pairs.iter().zip(spread(&counts)) {
                for (column, row) in [place, partner(place)] {
                    grid[row][column] = Some(members[member]);
                }
            }
        }
        grid
    }
}

/// Column and row pitch of the units. The Metal5 plates keep Mn.e, or Mn.f over 10 µm, the
/// TopMetal1 plates keep TM1.b, and each column has room for its TopMetal2 line at TM2.b.
fn pitches(unit: CmimParams) -> (i64, i64) {
    let (_, top, bottom) = cmim_core(&unit, "pitch");
    let huge = bottom.width() > METAL_HUGE_LINE && bottom.height() > METAL_HUGE_LINE;
    let metal5 = if huge { METAL_HUGE_SPACE } else { METALN_WIDE_SPACE };
    let line = TOP_METAL2_MIN_WIDTH + TOP_METAL2_SPACE;
    let x = (bottom.width() + metal5).max(top.width() + TOP_METAL1_SPACE).max(line);
    let y = (bottom.height() + metal5).max(top.height() + TOP_METAL1_SPACE);
    (x, y)
}

// Routing sizes in nm
const TRACK_WIDTH: i64 = 300;
const TRACK_PITCH: i64 = 600;
const BUS_HEIGHT: i64 = 600;
const BUS_PITCH: i64 = 1_000;
const BUS_START: i64 = 1_000;
const SHIELD_OVER_BUS: i64 = 1_000;
const TOP_BUS_HEIGHT: i64 = 3_000;
const TOP_BUS_GAP: i64 = 2_000;

/// Draws the array: the units and the dummy ring, the Metal4 tracks with their Via4 to each
/// unit's bottom plate, the Metal3 buses and their shield under the array, and the TopMetal2
/// lines and buses of the top plates.
pub fn caparray(params: &CapArrayParams) -> CellViews {
    let name = params.name();
    let (core, top_plate, bottom_plate) = cmim_core(&params.unit, &format!("{}_core", params.unit.name()));
    let (pitch_x, pitch_y) = pitches(params.unit);
    let inner = params.placement();
    let (columns, rows) = (inner[0].len() + 2, inner.len() + 2);
    let group_at = |column: usize, row: usize| -> Option<usize> {
        if column == 0 || row == 0 || column == columns - 1 || row == rows - 1 {
            None
        } else {
            inner[row - 1][column - 1]
        }
    };
    let tops = params.tops();
    let groups = &params.groups;
    let nets = groups.len() + 1;
    let shield_net = groups.len();
    let top_of = |group: usize| tops.iter().position(|top| *top == groups[group].top).unwrap();

    // Buses from the bottom up, under the shield, then the units above the shield
    let bus_y: Vec<i64> = (0..nets).map(|net| BUS_START + net as i64 * BUS_PITCH).collect();
    let shield_y1 = bus_y[nets - 1] + BUS_HEIGHT + SHIELD_OVER_BUS;
    let origin = Point::new(-bottom_plate.x0, shield_y1 + METAL_HUGE_SPACE + SHIELD_OVER_BUS - bottom_plate.y0);
    let unit_at =
        |column: usize, row: usize| Point::new(origin.x + column as i64 * pitch_x, origin.y + row as i64 * pitch_y);

    let mut drawing = Drawing::new();
    let mut metal: Vec<Vec<(Metal, Rect)>> = vec![Vec::new(); nets];
    let mut top_metal: Vec<Vec<(Metal, Rect)>> = vec![Vec::new(); tops.len()];
    let mut units = Vec::new();
    let mut dummy = 0;

    // Units, with the net of each column's Metal4 tracks
    let mut column_nets: Vec<Vec<usize>> = Vec::new();
    for column in 0..columns {
        let mut here: Vec<usize> = (0..rows).filter_map(|row| group_at(column, row)).collect();
        here.sort();
        here.dedup();
        here.push(shield_net);
        column_nets.push(here);
    }
    let track_x = |column: usize, net: usize| -> i64 {
        let here = &column_nets[column];
        let index = here.iter().position(|&other| other == net).unwrap() as i64;
        let centre = unit_at(column, 0).x + params.unit.width() / 2;
        centre + grid_floor((2 * index - (here.len() as i64 - 1)) * TRACK_PITCH, 2)
    };
    let mut track_ends: Vec<Vec<i64>> = column_nets.iter().map(|here| vec![0; here.len()]).collect();
    for row in 0..rows {
        for column in 0..columns {
            let at = unit_at(column, row);
            drawing.place(&core, at);
            let bottom = bottom_plate.translate(at);
            let top = top_plate.translate(at);
            let group = group_at(column, row);
            let net = group.unwrap_or(shield_net);

            // Via4 in the plate margin under the MIM
            let via = Rect::square(Point::new(track_x(column, net), at.y - METAL5_OVER_MIM / 2), VIAN_SIZE);
            drawing.shapes.push((VIA4, via));
            let index = column_nets[column].iter().position(|&other| other == net).unwrap();
            track_ends[column][index] = track_ends[column][index].max(via.y1 + METALN_ENDCAP_VIA);
            metal[net].push((M5, bottom));

            match group {
                Some(group) => {
                    let line = top_of(group);
                    top_metal[line].push((TM1, top));
                    drawing.shapes.push((TOP_VIA2, Rect::square(top.centre(), TOP_VIA2_SIZE)));
                    units.push(group);
                }
                None => {
                    dummy += 1;
                    drawing.inner.push((TM1, top));
                }
            }
        }
    }

    // Metal4 tracks down to their buses, or for VSS into the shield, with their vias
    let bus_x: Vec<(i64, i64)> = (0..nets)
        .map(|net| {
            let xs: Vec<i64> = (0..columns)
                .filter(|&column| column_nets[column].contains(&net))
                .map(|column| track_x(column, net))
                .collect();
            (xs[0], *xs.last().unwrap())
        })
        .collect();
    for column in 0..columns {
        for (index, &net) in column_nets[column].iter().enumerate() {
            let x = track_x(column, net);
            let via_y = if net == shield_net { shield_y1 - SHIELD_OVER_BUS / 2 } else { bus_y[net] + BUS_HEIGHT / 2 };
            let via = Rect::square(Point::new(x, via_y), VIAN_SIZE);
            drawing.shapes.push((if net == shield_net { VIA4 } else { VIA3 }, via));
            let track = Rect::new(
                x - TRACK_WIDTH / 2,
                via.y0 - METALN_ENDCAP_VIA,
                x + TRACK_WIDTH / 2,
                track_ends[column][index],
            );
            metal[net].push((M4, track));
        }
    }
    for net in 0..groups.len() {
        let (x0, x1) = bus_x[net];
        let half = VIAN_SIZE / 2 + METALN_ENDCAP_VIA;
        metal[net].push((M3, Rect::new(x0 - half, bus_y[net], x1 + half, bus_y[net] + BUS_HEIGHT)));
    }
    let shield =
        Rect::new(unit_at(0, 0).x + bottom_plate.x0, 0, unit_at(columns - 1, 0).x + bottom_plate.x1, shield_y1);
    metal[shield_net].push((M5, shield));

    // TopMetal2 lines over the columns of each top net, to a bus over or under the array
    let array_top = unit_at(0, rows - 1).y + bottom_plate.y1;
    let mut top_bus = Vec::new();
    for (line, _) in tops.iter().enumerate() {
        let upward = line == 0;
        let (y0, y1) = if upward {
            (array_top + TOP_BUS_GAP, array_top + TOP_BUS_GAP + TOP_BUS_HEIGHT)
        } else {
            (0, TOP_BUS_HEIGHT)
        };
        let mut xs = Vec::new();
        for column in 0..columns {
            let ys: Vec<i64> = (0..rows)
                .filter(|&row| group_at(column, row).is_some_and(|group| top_of(group) == line))
                .map(|row| unit_at(column, row).y + params.unit.length() / 2)
                .collect();
            if ys.is_empty() {
                continue;
            }
            let x = unit_at(column, 0).x + params.unit.width() / 2;
            xs.push(x);
            let reach = TOP_VIA2_SIZE / 2 + TOP_METAL_OVER_TOP_VIA2;
            let rect = if upward {
                Rect::new(x - TOP_METAL2_MIN_WIDTH / 2, ys[0] - reach, x + TOP_METAL2_MIN_WIDTH / 2, y1)
            } else {
                Rect::new(x - TOP_METAL2_MIN_WIDTH / 2, y0, x + TOP_METAL2_MIN_WIDTH / 2, ys.last().unwrap() + reach)
            };
            top_metal[line].push((TM2, rect));
        }
        let bus = Rect::new(xs[0] - TOP_METAL2_MIN_WIDTH / 2, y0, xs.last().unwrap() + TOP_METAL2_MIN_WIDTH / 2, y1);
        top_metal[line].push((TM2, bus));
        top_bus.push(bus);
    }

    // Ports: the top nets, the groups and VSS
    for (line, top) in tops.iter().enumerate() {
        drawing.ports.push(Port {
            name: top.to_string(),
            metal: TM2,
            shapes: top_metal[line].clone(),
            label: top_bus[line].centre(),
        });
    }
    for (net, group) in groups.iter().enumerate() {
        let bus = metal[net].iter().find(|(on, _)| *on == M3).unwrap().1;
        drawing.ports.push(Port {
            name: group.name.clone(),
            metal: M3,
            shapes: metal[net].clone(),
            label: bus.centre(),
        });
    }
    drawing.ports.push(Port {
        name: SHIELD.to_string(),
        metal: M5,
        shapes: metal[shield_net].clone(),
        label: Point::new(shield.centre().x, shield.y0 + SHIELD_OVER_BUS / 2),
    });

    // One instance per unit, top plate first
    let names = params.port_names();
    let names: Vec<&str> = names.iter().map(String::as_str).collect();
    let mut subckt = Subckt::new(&name, &names);
    let sizes = [("w", microns(params.unit.width())), ("l", microns(params.unit.length()))];
    for (number, group) in units.iter().enumerate() {
        subckt.add(&format!("XC{}", number + 1), &[&groups[*group].top, &groups[*group].name], "cap_cmim", &sizes);
    }
    for number in 1..=dummy {
        subckt.add(&format!("XD{}", number), &[&format!("DT{}", number), SHIELD], "cap_cmim", &sizes);
    }
    drawing.finish(&name, subckt)
}

type Group<'a> = (&'a str, i64, &'a str);

/// The small array and the plan's input array, and the smallest and largest arrays that the
/// constructor accepts.
pub fn catalogue() -> Vec<CellViews> {
    let most_units = (MAX_UNITS / MAX_GROUPS as i64) & !1;
    let sizes: Vec<(i64, i64, Vec<Group>)> = vec![
        (5_000, 5_000, vec![("CA", 4, "TA"), ("CB", 4, "TB")]),
        (5_000, 5_000, vec![("CINP", 200, "XP"), ("CFBP", 2, "XP"), ("CINN", 200, "XN"), ("CFBN", 2, "XN")]),
        (CMIM_MIN_SIDE, CMIM_MIN_SIDE, vec![("C", 1, "T")]),
        (75_000, 75_000, vec![("C", 1, "T")]),
        (
            CMIM_MIN_SIDE,
            CMIM_MIN_SIDE,
            vec![
                ("CA", most_units, "TA"),
                ("CB", most_units, "TA"),
                ("CC", most_units, "TB"),
                ("CD", most_units, "TB"),
            ],
        ),
    ];
    sizes
        .into_iter()
        .map(|(width, length, groups)| {
            caparray(&CapArrayParams::from_sizes(width, length, &groups).expect("catalogue array is legal"))
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::ParamError;

    fn array(groups: &[(&str, i64, &str)]) -> Result<CapArrayParams, PrimError> {
        CapArrayParams::from_sizes(5_000, 5_000, groups)
    }

    fn input_array() -> CapArrayParams {
        array(&[("CINP", 200, "XP"), ("CFBP", 2, "XP"), ("CINN", 200, "XN"), ("CFBN", 2, "XN")]).unwrap()
    }

    #[test]
    fn every_group_is_point_symmetric_with_its_units() {
        for params in [
            input_array(),
            array(&[("CA", 4, "TA"), ("CB", 4, "TB")]).unwrap(),
            array(&[("CA", 3, "T"), ("CB", 6, "T")]).unwrap(),
        ] {
            let grid = params.placement();
            let (rows, columns) = (grid.len(), grid[0].len());
            for (index, group) in params.groups().iter().enumerate() {
                let places: Vec<(usize, usize)> = (0..rows)
                    .flat_map(|row| (0..columns).map(move |column| (column, row)))
                    .filter(|&(column, row)| grid[row][column] == Some(index))
                    .collect();
                assert_eq!(places.len() as i64, group.units(), "{} {}", params.name(), group.name());
                for (column, row) in places {
                    assert_eq!(grid[rows - 1 - row][columns - 1 - column], Some(index), "{}", params.name());
                }
            }
        }
    }

    #[test]
    fn columns_alternate_between_two_top_nets() {
        let params = input_array();
        let grid = params.placement();
        for row in &grid {
            for (column, group) in row.iter().enumerate() {
                if let Some(group) = group {
                    let top = params.groups()[*group].top();
                    assert_eq!(top == "XN", matches!(column % 4, 1 | 2), "column {}", column);
                }
            }
        }
    }

    // The input array by hand: 202 units of each top net on 10 of 20 columns need 21 rows,
    // whose 420 places leave 16 dummies inside the ring of 2 * 22 + 2 * 21 = 86.
    #[test]
    fn input_array_by_hand() {
        let params = input_array();
        assert_eq!(params.grid(), (20, 21));
        let cell = caparray(&params);
        let instances = &cell.subckt().instances;
        assert_eq!(instances.len(), 22 * 23);
        assert_eq!(instances.iter().filter(|instance| instance.name.starts_with("XD")).count(), 16 + 86);
        let spice = cell.subckt().to_spice();
        assert_eq!(spice.matches(" XP CFBP cap_cmim w=5u l=5u\n").count(), 2);
        assert_eq!(spice.matches(" XN CFBN cap_cmim w=5u l=5u\n").count(), 2);
        assert_eq!(spice.matches(" XP CINP cap_cmim w=5u l=5u\n").count(), 200);
        assert_eq!(cell.subckt().ports, ["XP", "XN", "CINP", "CFBP", "CINN", "CFBN", "VSS"]);
        assert!(!spice.contains(" m="));
    }

    #[test]
    fn refuses_groups_that_cannot_share_a_centroid() {
        assert_eq!(array(&[("CA", 3, "TA"), ("CB", 4, "TB")]), Err(PrimError::CentroidGroup { group: "CA".into() }));
        assert_eq!(array(&[("CA", 4, "TA"), ("CB", 3, "TB")]), Err(PrimError::CentroidGroup { group: "CB".into() }));
        assert_eq!(array(&[("CA", 3, "T"), ("CB", 5, "T")]), Err(PrimError::CentroidGroup { group: "CB".into() }));
        assert!(array(&[("CA", 3, "T"), ("CB", 4, "T")]).is_ok());
        assert!(array(&[("CA", 1, "T")]).is_ok());
    }

    #[test]
    fn refuses_counts_areas_and_names() {
        assert_eq!(array(&[]), Err(PrimError::Zero { what: "group count" }));
        assert_eq!(array(&[("CA", 0, "T")]), Err(PrimError::Zero { what: "unit count of a group" }));
        let five = [("CA", 2, "T"), ("CB", 2, "T"), ("CC", 2, "T"), ("CD", 2, "T"), ("CE", 2, "T")];
        assert_eq!(array(&five), Err(PrimError::GroupsAboveMax { groups: 5 }));
        assert!(array(&five[..4]).is_ok());
        assert_eq!(
            array(&[("CA", 2, "TA"), ("CB", 2, "TB"), ("CC", 2, "TC")]),
            Err(PrimError::TopsAboveMax { tops: 3 })
        );
        // 225 units of 25 um2 are exactly the 5625 um2 of MIM.g
        assert!(array(&[("CA", 225, "T")]).is_ok());
        assert_eq!(
            array(&[("CA", 226, "T")]),
            Err(PrimError::GroupArea { group: "CA".into(), area_nm2: 5_650_000_000 })
        );
        let at_most = |units| {
            CapArrayParams::from_sizes(
                CMIM_MIN_SIDE,
                CMIM_MIN_SIDE,
                &[("CA", units, "TA"), ("CB", units, "TA"), ("CC", units, "TB"), ("CD", units, "TB")],
            )
        };
        assert!(at_most(128).is_ok());
        assert_eq!(at_most(130), Err(PrimError::UnitsAboveMax { units: 520 }));
        for name in ["ca", "1C", "VSS", "C-A", ""] {
            assert_eq!(array(&[(name, 2, "T")]), Err(PrimError::PortName { name: name.to_string() }));
            assert_eq!(array(&[("CA", 2, name)]), Err(PrimError::PortName { name: name.to_string() }));
        }
        assert_eq!(array(&[("CA", 2, "T"), ("CA", 2, "T")]), Err(PrimError::PortName { name: "CA".into() }));
        assert_eq!(array(&[("CA", 2, "T"), ("T", 2, "CA")]), Err(PrimError::PortName { name: "CA".into() }));
        assert_eq!(
            CapArrayParams::from_sizes(1_000, 1_000, &[("CA", 2, "T")]),
            Err(PrimError::Device(ParamError::CmimAreaBelowMin { area_nm2: 1_000_000 }))
        );
        assert!(CapArrayParams::from_sizes(75_000, 75_000, &[("CA", 1, "T")]).is_ok());
    }

    // The literal of the compile_fail example builds inside this module, so outside the crate
    // it fails only on the private fields.
    #[test]
    fn doc_literal_names_the_real_fields() {
        let params = CapArrayParams { unit: CmimParams::new(5_000, 5_000).unwrap(), groups: Vec::new() };
        assert!(CapArrayParams::new(params.unit(), params.groups().to_vec()).is_err());
    }

    #[test]
    fn every_dummy_top_plate_is_an_obstruction() {
        for cell in catalogue() {
            let dummies = cell.subckt().instances.iter().filter(|instance| instance.name.starts_with("XD")).count();
            let plates = cell.obstructions().iter().filter(|(metal, _)| *metal == TM1).count();
            assert_eq!(dummies, plates, "{}", cell.name());
        }
    }

    #[test]
    fn catalogue_holds_the_plan_arrays_and_the_extremes() {
        let names: Vec<String> = catalogue().iter().map(|cell| cell.name().to_string()).collect();
        assert_eq!(
            names,
            [
                "caparray_5x5_ta_ca4_tb_cb4",
                "caparray_5x5_xp_cinp200_cfbp2_xn_cinn200_cfbn2",
                "caparray_2p4x2p4_t_c1",
                "caparray_75x75_t_c1",
                "caparray_2p4x2p4_ta_ca128_cb128_tb_cc128_cd128",
            ]
        );
    }
}
