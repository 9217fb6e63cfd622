use super::Corner;

/// the typical corner at 3.3 V and 27 C
pub fn corner() -> Corner {
    Corner {
        name: "tt".into(),
        process: "tt".into(),
        vdd: 3.3,
        temp: 27.0,
        res: None,
        cap: None,
    }
}
