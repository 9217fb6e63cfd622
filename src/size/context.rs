use super::SizeError;
use super::choices::Choices;
use super::spec::Spec;
use crate::tables::corners::{self, Corner};
use crate::tables::lookup::{self, Query, Target, Values};
use crate::tables::mismatch::MismatchFits;
use crate::tables::mos::{Bias, MosTables};
use crate::tables::passive::PassiveTables;

pub const NMOS: &str = "nfet_g5v0d10v5";
pub const PMOS: &str = "pfet_g5v0d10v5";

/// everything a sizing function reads
pub struct Context<'a> {
    pub choices: &'a Choices,
    pub spec: &'a Spec,
    pub mos: &'a MosTables,
    pub passives: &'a PassiveTables,
    pub mismatch: &'a MismatchFits,
    /// the drain voltage of the tables' first sweep
    pub table_drain_v: f64,
}

/// a transistor's geometry, in micrometres
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Geometry {
    pub finger_width_um: f64,
    pub length_um: f64,
    pub fingers: u32,
}

impl Geometry {
    pub fn width_um(&self) -> f64 {
        self.finger_width_um * self.fingers as f64
    }

    pub fn area_um2(&self) -> f64 {
        self.width_um() * self.length_um
    }
}

/// a point of one device at one corner, with the drain voltage it sits at
#[derive(Clone, Copy, Debug)]
pub struct Point {
    pub vgs: f64,
    pub values: Values,
    /// the current of the whole device at its drain voltage
    pub id: f64,
    pub gm: f64,
    pub gds: f64,
}

/// rounds micrometres to the kit's 5 nm grid, upwards
pub fn grid_up(um: f64) -> f64 {
    (um * 200.0 - 1e-6).ceil() / 200.0
}

pub fn grid(um: f64) -> f64 {
    (um * 200.0).round() / 200.0
}

pub fn label(corner: &Corner) -> String {
    format!("{} ({} {} C)", corner.name, corner.process, corner.temp)
}

impl Context<'_> {
    pub fn tables_source(&self, device: &str, corner: &Corner, g: &Geometry) -> String {
        format!(
            "tables: {device} {} {} C, L {} um, W {} um",
            corner.process, corner.temp, g.length_um, g.finger_width_um
        )
    }

    fn query(&self, device: &str, corner: &Corner, g: &Geometry, source_v: f64, vgs: f64) -> Query {
        Query {
            device: device.into(),
            section: corner.process.clone(),
            temp: corner.temp,
            l_um: g.length_um,
            w_um: g.finger_width_um,
            bias: Bias {
                source_v,
                tied: false,
            },
            vgs,
        }
    }

    /// drain current at `vds` from the table's current at its own drain voltage, by the two-point gds
    fn drain_factor(&self, values: &Values, vds: f64) -> f64 {
        (1.0 + values.gm_id / values.gm_gds * (vds - self.table_drain_v)).max(0.05)
    }

    fn point_of(&self, vgs: f64, values: Values, g: &Geometry, vds: f64) -> Point {
        let id = values.id_per_w * g.width_um() * self.drain_factor(&values, vds);
        let gm = values.gm_id * id;
        Point {
            vgs,
            values,
            id,
            gm,
            gds: gm / values.gm_gds,
        }
    }

    pub fn at(
        &self,
        device: &str,
        corner: &Corner,
        g: &Geometry,
        source_v: f64,
        vgs: f64,
        vds: f64,
    ) -> Result<Point, SizeError> {
        let values = lookup::at(self.mos, &self.query(device, corner, g, source_v, vgs))?;
        Ok(self.point_of(vgs, values, g, vds))
    }

    /// the gate voltage at which the device carries `current` at `vds`
    pub fn carrying(
        &self,
        device: &str,
        corner: &Corner,
        g: &Geometry,
        source_v: f64,
        current: f64,
        vds: f64,
    ) -> Result<Point, SizeError> {
        let query = self.query(device, corner, g, source_v, 0.0);
        let mut factor = 1.0;
        let mut found = None;
        for _ in 0..4 {
            let target = current / g.width_um() / factor;
            let (vgs, values) = lookup::solve(self.mos, &query, Target::IdPerW(target))?;
            factor = self.drain_factor(&values, vds);
            found = Some((vgs, values));
        }
        let (vgs, values) = found.unwrap();
        Ok(self.point_of(vgs, values, g, vds))
    }

    /// the gate voltage and table values at a gm/ID
    pub fn at_gm_id(
        &self,
        device: &str,
        corner: &Corner,
        g: &Geometry,
        source_v: f64,
        gm_id: f64,
    ) -> Result<(f64, Values), SizeError> {
        let query = self.query(device, corner, g, source_v, 0.0);
        Ok(lookup::solve(self.mos, &query, Target::GmId(gm_id))?)
    }

    /// the passive section that signoff loads at a corner
    pub fn passives_of(&self, corner: &Corner) -> Result<String, SizeError> {
        Ok(corners::pairing(corner)?.passives)
    }

    /// resistance of a straight segment from the sheet and end resistance at the corner's passives
    pub fn segment_ohm(
        &self,
        device: &str,
        corner: &Corner,
        width_um: f64,
        length_um: f64,
    ) -> Result<f64, SizeError> {
        let section = self.passives_of(corner)?;
        let r = self
            .passives
            .resistor(&section, corner.temp, device, width_um)?;
        Ok(r.sheet_ohm * length_um / width_um + 2.0 * r.end_ohm)
    }

    pub fn typical(&self) -> Result<&Corner, SizeError> {
        self.spec
            .corners
            .iter()
            .find(|c| c.process == "tt" && c.res.is_none())
            .ok_or_else(|| {
                SizeError::new(format!("{}: no typical corner", self.spec.path.display()))
            })
    }
}
