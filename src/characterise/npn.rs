// npn13G2 sweeps
use super::{Family, Job, Run, DECK_END};
use crate::error::{Error, Result};
use crate::tables::Table;

pub struct Npn;

impl Family for Npn {
    fn device(&self) -> &'static str {
        "npn13G2"
    }

    fn library(&self) -> &'static str {
        "cornerHBT.lib"
    }

    fn sections(&self) -> &'static [&'static str] {
        &["hbt_typ", "hbt_bcs", "hbt_wcs"]
    }

    fn deck(&self, job: &Job) -> String {
        job.deck_header() + ".control\nset num_threads=1\n" + DECK_END
    }

    fn table(&self, job: &Job, _run: &Run) -> Result<Table> {
        Err(Error::Characterise(format!(
            "{}: the npn13G2 table is not written yet",
            job.name()
        )))
    }
}
